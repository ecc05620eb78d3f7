* integrator around a folded-cascode amplifier, as a schematic
.subckt ota inp inn outp outn vcp vbn vcmfb vdd vss
xm_pcasp outp vcp topp vdd sg13_lv_pmos w=40.6u l=1u ng=14
xm_ncasp outp boostp foldp vss sg13_lv_nmos w=9.8u l=0.5u ng=14
xm_cmsinkp foldp cmfb vss vss sg13_lv_nmos w=33.6u l=3u ng=14
xm_pcasn outn vcp topn vdd sg13_lv_pmos w=40.6u l=1u ng=14
xm_ncasn outn boostn foldn vss sg13_lv_nmos w=9.8u l=0.5u ng=14
xm_cmsinkn foldn cmfb vss vss sg13_lv_nmos w=33.6u l=3u ng=14
xc_sensep cmfb outp cap_cmim w=11.49u l=11.49u
xc_sensen cmfb outn cap_cmim w=11.49u l=11.49u
.ends ota
.subckt integ sump sumn outp outn vcp vbn vdd vss
xota sumn sump outp outn vcp vbn vbn vdd vss ota
xcip sump outp cap_cmim w=18.2u l=18.2u
xcin sumn outn cap_cmim w=18.2u l=18.2u
.ends integ
