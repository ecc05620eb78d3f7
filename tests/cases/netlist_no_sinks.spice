* extraction whose CMFB net drives no sink
.subckt integ outp outn vcp vss vdd
X0 outp vcp xota_topp vdd sg13_lv_pmos w=40.6u l=1u ng=14
X1 outn vcp xota_topn vdd sg13_lv_pmos w=40.6u l=1u ng=14
X2 outp xota_boostp xota_foldp vss sg13_lv_nmos w=9.8u l=0.5u ng=14
X3 outn xota_boostn xota_foldn vss sg13_lv_nmos w=9.8u l=0.5u ng=14
X4 xota_cmfb outp cap_cmim w=11.49u l=11.49u
X5 xota_cmfb outn cap_cmim w=11.49u l=11.49u
.ends integ
