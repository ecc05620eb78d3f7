* flat extraction of a small integrator, devices renumbered, fingers split
.subckt integ sump sumn outp outn vcp vbn vbp p2 rst vdd vss
X0 outp vcp xota_topp vdd sg13_lv_pmos w=20.3u l=1u ng=7
X1 xota_topp vcp outp vdd sg13_lv_pmos w=20.3u l=1u ng=7
X2 outn vcp xota_topn vdd sg13_lv_pmos w=20.3u l=1u ng=7
X3 outn vcp xota_topn vdd sg13_lv_pmos w=20.3u l=1u ng=7
X4 outp xota_boostp xota_foldp vss sg13_lv_nmos w=9.8u l=0.5u ng=14
X5 xota_foldn xota_boostn outn vss sg13_lv_nmos w=9.8u l=0.5u ng=14
X6 xota_foldp xota_cmfb vss vss sg13_lv_nmos w=33.6u l=3u ng=14
X7 vss xota_cmfb xota_foldn vss sg13_lv_nmos w=33.6u l=3u ng=14
X8 xota_foldp vbn vss vss sg13_lv_nmos w=33.6u l=3u ng=14
X9 xota_foldn vbn vss vss sg13_lv_nmos w=33.6u l=3u ng=14
X10 xota_boostp_mid xota_foldp vss vss sg13_lv_nmos w=2u l=0.5u
X11 xota_refreshp_bot p2 outp vss sg13_lv_nmos w=0.5u l=0.13u
X12 outp rst outn vss sg13_lv_nmos w=4u l=0.13u
X13 xota_cmfb outp cap_cmim w=11.49u l=11.49u
X14 xota_cmfb outn cap_cmim w=11.49u l=11.49u
X15 xota_topp vbp vdd vdd sg13_lv_pmos w=84u l=2u ng=14
X16 xota_foldn sump xota_tail xota_tail sg13_lv_pmos w=48u l=1u ng=8
X17 sumn outp cap_cmim w=18.2u l=18.2u
C0 outp xota_foldp 0.21f
C1 xota_cmfb vss 1.3f
C2 outn vss 4.1f
.ends integ
