* Reference ladder
.subckt ladder vrefp vrefn vcmo vcmi vt5 vt7 vss

* string of eight 10 kOhm rppd steps, 10 uA from the 0.8 V reference
* w=1u l=38u: 260 ohm/sq times 38 squares plus two 35 ohm heads, about 10 kOhm
xr1 vrefn t3 vss rppd w=1u l=38u b=0
xr2 t3 vcmi vss rppd w=1u l=38u b=0
xr3 vcmi vt5 vss rppd w=1u l=38u b=0
xr4 vt5 vcmo vss rppd w=1u l=38u b=0
xr5 vcmo vt7 vss rppd w=1u l=38u b=0
xr6 vt7 t8 vss rppd w=1u l=38u b=0
xr7 t8 t9 vss rppd w=1u l=38u b=0
xr8 t9 vrefp vss rppd w=1u l=38u b=0

* tap decoupling
* vcmo feeds the CMFB refresh and the stage-2 plates: 4 pF keeps each kick under 5 mV
xcd1 vcmo vss cap_cmim w=51.6u l=51.6u
* vcmi sets both summing-node common modes at 0.4 V
* The largest step drops a summing node by about 0.3 V before the OTA answers, and
* the extra 0.1 V over the lowest tap keeps it above VSS at every corner.
xcd2 vcmi vss cap_cmim w=36.5u l=36.5u
* trim levels: 63 units of 4 fF switch 0.1 V, 25 fC at most
xcd3 vt5 vss cap_cmim w=25.8u l=25.8u
xcd4 vt7 vss cap_cmim w=25.8u l=25.8u

.ends ladder
