* ota1 folded cascode, SC CMFB
.subckt ota1 inp inn outp outn vcmo vbp vcp vcn vbn p1 p1b p2 p2b vdd vss

* tail and input pair
* tail: 28 source units, 84 uA
xm_tail tail vbp vdd vdd sg13_lv_pmos w=168u l=2u ng=28 ad=31.92p as=33.72p pd=178.6u ps=191.2u
* input: 48/1 in 8 fingers, large for flicker, drains shared to keep the folding node light
xm_inp foldn inp tail tail sg13_lv_pmos w=48u l=1u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
* input, mirror of m_inp
xm_inn foldp inn tail tail sg13_lv_pmos w=48u l=1u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u

* output branch, p side
* top source: 14 units, 42 uA, half the tail, 168 um^2 for offset
xm_srcp topp vbp vdd vdd sg13_lv_pmos w=84u l=2u ng=14 ad=15.96p as=17.76p pd=89.32u ps=101.9u
* PMOS cascode: 14 units
xm_pcasp outp vcp topp vdd sg13_lv_pmos w=40.6u l=1u ng=14 ad=7.714p as=8.584p pd=45.92u ps=52.32u
* NMOS cascode: 14 units, gate driven by the boost stage
xm_ncasp outp boostp foldp vss sg13_lv_nmos w=9.8u l=0.5u ng=14 ad=1.862p as=2.072p pd=15.12u ps=17.12u
* fixed sink: 14 units on vbn
xm_sinkp foldp vbn vss vss sg13_lv_nmos w=33.6u l=3u ng=14 ad=6.384p as=7.104p pd=38.92u ps=44.32u
* CMFB sink: 14 units, with m_sinkp 202 um^2
xm_cmsinkp foldp cmfb vss vss sg13_lv_nmos w=33.6u l=3u ng=14 ad=6.384p as=7.104p pd=38.92u ps=44.32u

* output branch, n side
* top source: 14 units, 42 uA, half the tail
xm_srcn topn vbp vdd vdd sg13_lv_pmos w=84u l=2u ng=14 ad=15.96p as=17.76p pd=89.32u ps=101.9u
* PMOS cascode: 14 units
xm_pcasn outn vcp topn vdd sg13_lv_pmos w=40.6u l=1u ng=14 ad=7.714p as=8.584p pd=45.92u ps=52.32u
* NMOS cascode: 14 units, gate driven by the boost stage
xm_ncasn outn boostn foldn vss sg13_lv_nmos w=9.8u l=0.5u ng=14 ad=1.862p as=2.072p pd=15.12u ps=17.12u
* fixed sink: 14 units on vbn
xm_sinkn foldn vbn vss vss sg13_lv_nmos w=33.6u l=3u ng=14 ad=6.384p as=7.104p pd=38.92u ps=44.32u
* CMFB sink: 14 units, with m_sinkn 202 um^2
xm_cmsinkn foldn cmfb vss vss sg13_lv_nmos w=33.6u l=3u ng=14 ad=6.384p as=7.104p pd=38.92u ps=44.32u

* cascode boost, p side
* boost input: weak inversion, its gate-source voltage sets the folding node
* 3u puts the folding node near 0.36 V at the slow corner and 0.22 V at the fast one.
* At 4u (0.35 V and 0.21 V) the sinks came so near the edge of saturation at fast
* that this pair's mismatch moved the offset from typical to fast by up to 0.4 mV in
* one sample; 3u cuts that to 0.27 mV for 3 dB of gain at the slow corner's swing.
* 2u halved it, but left stab1 at slow with no DC operating point.
xm_bampp boostp_mid foldp vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* NMOS cascode unit for the boost gain
xm_bcasp boostp vcn boostp_mid vss sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* PMOS cascode unit
xm_bpcasp boostp vcp boostp_top vdd sg13_lv_pmos w=2.9u l=1u ng=1 ad=0.986p as=0.986p pd=6.48u ps=6.48u
* source unit, 3 uA
xm_bsrcp boostp_top vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* cascode boost, n side
* boost input, mirror of m_bampp
xm_bampn boostn_mid foldn vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* NMOS cascode unit for the boost gain
xm_bcasn boostn vcn boostn_mid vss sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* PMOS cascode unit
xm_bpcasn boostn vcp boostn_top vdd sg13_lv_pmos w=2.9u l=1u ng=1 ad=0.986p as=0.986p pd=6.48u ps=6.48u
* source unit, 3 uA
xm_bsrcn boostn_top vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* CMFB sensing
* sense: 200 fF, bottom plate on the output
xc_sensep cmfb outp cap_cmim w=11.49u l=11.49u
* sense, mirror
xc_sensen cmfb outn cap_cmim w=11.49u l=11.49u

* CMFB refresh, p side
* refresh: 300 fF, a quarter or more of the CMFB node so the level settles in a few cycles
xc_refreshp refreshp_top refreshp_bot cap_cmim w=14.08u l=14.08u
* top plate to vbn in phase 1, minimum NMOS
xm_rtvp refreshp_top p1 vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* top plate to cmfb in phase 2, minimum NMOS
xm_rtcp refreshp_top p2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* bottom plate to vcmo in phase 1, gate pair
xm_rbvnp refreshp_bot p1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS half, for 0.6 V at 1.14 V
xm_rbvpp refreshp_bot p1b vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bottom plate to the output in phase 2, gate pair
xm_rbonp refreshp_bot p2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS half, for outputs up to 0.8 V
xm_rbopp refreshp_bot p2b outp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CMFB refresh, n side
* refresh: 300 fF
xc_refreshn refreshn_top refreshn_bot cap_cmim w=14.08u l=14.08u
* top plate to vbn in phase 1, minimum NMOS
xm_rtvn refreshn_top p1 vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* top plate to cmfb in phase 2, minimum NMOS
xm_rtcn refreshn_top p2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* bottom plate to vcmo in phase 1, gate pair
xm_rbvnn refreshn_bot p1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS half, for 0.6 V at 1.14 V
xm_rbvpn refreshn_bot p1b vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bottom plate to the output in phase 2, gate pair
xm_rbonn refreshn_bot p2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS half, for outputs up to 0.8 V
xm_rbopn refreshn_bot p2b outn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends ota1
