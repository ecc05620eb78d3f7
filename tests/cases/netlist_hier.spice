* amplifier with a nested bias cell, in the order a schematic is written
.subckt top a b y vdd vss
xamp a b y vdd vss amp
xwy y vss cparasitic c=5f
.ends top

.subckt amp inp inn out vdd vss
* input pair on a shared tail
xm1 out inp mid vss sg13_lv_nmos w=1u l=0.13u
xm2 out inn mid vss sg13_lv_nmos
+ w=1u l=0.13u
xb mid vss bias
c1 out 0 1f
.ends amp

.subckt bias drain vss
XR drain tap vss rppd w=1u l=2u b=0
xm drain tap vss vss sg13_lv_nmos w = 2u l=1u
.ends
