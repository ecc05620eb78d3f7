* made-up integrator: two sampling units, four integrating units, wires and a trim unit
.subckt integ topp topn botp botn sump sumn outp outn
x1 topp botp cap_cmim w=10u l=10u
x2 botp topp cap_cmim w=10u l=10u
x3 sump outp cap_cmim w=10u l=10u
x4 sump outp cap_cmim w=10u l=10u
x5 outp sump cap_cmim w=10u l=10u
x6 sump outp cap_cmim w=10u l=10u
x7 topn botn cap_cmim w=10u l=10u
x8 topn botn cap_cmim w=10u l=10u
x9 sumn outn cap_cmim w=10u l=10u
x10 sumn outn cap_cmim w=10u l=10u
x11 sumn outn cap_cmim w=10u l=10u
x12 sumn outn cap_cmim w=10u l=10u
x13 topp trimb cap_cmim w=2u l=2u
cw1 topp botp 3f
cw2 outn sumn 1f
cw3 topp 0 5f
x14 sump outp sg13_lv_nmos w=1u l=0.13u
.ends integ
