* Bench supply, reference and bias

.param rref=10

* supply, ammeter at the pin
* Each 100 nF decoupling capacitor carries the 50 mOhm series resistance of a real
* part. Without it a time step of 1e-15 s gives the capacitor a conductance of
* 1e8 S, and the ammeter's current can no longer converge in double precision.
vsupply supply 0 {vdd}
rsupply supply vdd_bench 1
cdd vdd_esr 0 100n
resr_dd vdd_bench vdd_esr 0.05
vmeas_vdd vdd_bench vdd 0

* reference through its source impedance, decoupled at the pins
vrefpsrc refpsrc 0 {vrefp}
rrefp refpsrc vrefp_bench {rref}
crefp vrefp_esr 0 100n
resr_refp vrefp_bench vrefp_esr 0.05
vmeas_vrefp vrefp_bench vrefp 0
vrefnsrc refnsrc 0 {vrefn}
rrefn refnsrc vrefn_bench {rref}
crefn vrefn_esr 0 100n
resr_refn vrefn_bench vrefn_esr 0.05
vmeas_vrefn vrefn_bench vrefn 0

* bias current, sunk by the macro
ibiassrc 0 ibias_bench dc 10u
rbiassrc 0 ibias_bench 10meg
vmeas_ibias ibias_bench ibias 0
