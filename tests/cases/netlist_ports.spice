* instance with one net too few for its subcircuit
.subckt amp inp inn out vss
xm1 out inp vss vss sg13_lv_nmos w=1u l=0.13u
xm2 out inn vss vss sg13_lv_nmos w=1u l=0.13u
.ends amp
.subckt top a b y vss
xamp a b y amp
.ends top
