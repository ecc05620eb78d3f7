* extraction with no NMOS cascodes on the outputs
.subckt integ outp outn vcp vss vdd
X0 outp vcp xota_topp vdd sg13_lv_pmos w=40.6u l=1u ng=14
X1 outn vcp xota_topn vdd sg13_lv_pmos w=40.6u l=1u ng=14
X2 xota_foldp xota_cmfb vss vss sg13_lv_nmos w=33.6u l=3u ng=14
X3 xota_foldn xota_cmfb vss vss sg13_lv_nmos w=33.6u l=3u ng=14
C0 outp xota_foldp 0.21f
C1 outn xota_foldn 0.21f
.ends integ
