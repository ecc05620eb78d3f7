* extraction with an NMOS where the PMOS cascode of outp belongs
.subckt integ outp outn vcp vss vdd
X0 outp vcp xota_topp vss sg13_lv_nmos w=40.6u l=1u ng=14
X1 outn vcp xota_topn vdd sg13_lv_pmos w=40.6u l=1u ng=14
X2 outp xota_boostp xota_foldp vss sg13_lv_nmos w=9.8u l=0.5u ng=14
X3 outn xota_boostn xota_foldn vss sg13_lv_nmos w=9.8u l=0.5u ng=14
X4 xota_foldp xota_cmfb vss vss sg13_lv_nmos w=33.6u l=3u ng=14
X5 xota_foldn xota_cmfb vss vss sg13_lv_nmos w=33.6u l=3u ng=14
.ends integ
