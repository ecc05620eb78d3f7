* ota2 folded cascode, SC CMFB
.subckt ota2 inp inn outp outn vcmo vbp vcp vcn vbn p1 p1b p2 p2b vdd vss

* tail and input pair
* tail: 6 source units, 18 uA
xm_tail tail vbp vdd vdd sg13_lv_pmos w=36u l=2u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u
* input: 8/1, gm sized for the 0.5 pF load
xm_inp foldn inp tail tail sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* input, mirror of m_inp
xm_inn foldp inn tail tail sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* output branch, p side
* top source: 3 units, 9 uA, half the tail, 36 um^2 for offset
xm_srcp topp vbp vdd vdd sg13_lv_pmos w=18u l=2u ng=3 ad=4.32p as=4.32p pd=25.44u ps=25.44u
* PMOS cascode: 3 units
xm_pcasp outp vcp topp vdd sg13_lv_pmos w=8.7u l=1u ng=3 ad=2.088p as=2.088p pd=13.04u ps=13.04u
* NMOS cascode: 3 units, gate driven by the boost stage
xm_ncasp outp boostp foldp vss sg13_lv_nmos w=2.1u l=0.5u ng=3 ad=0.504p as=0.504p pd=4.24u ps=4.24u
* fixed sink: 3 units on vbn
xm_sinkp foldp vbn vss vss sg13_lv_nmos w=7.2u l=3u ng=3 ad=1.728p as=1.728p pd=11.04u ps=11.04u
* CMFB sink: 3 units, with m_sinkp 43 um^2
xm_cmsinkp foldp cmfb vss vss sg13_lv_nmos w=7.2u l=3u ng=3 ad=1.728p as=1.728p pd=11.04u ps=11.04u

* output branch, n side
* top source: 3 units, 9 uA, half the tail
xm_srcn topn vbp vdd vdd sg13_lv_pmos w=18u l=2u ng=3 ad=4.32p as=4.32p pd=25.44u ps=25.44u
* PMOS cascode: 3 units
xm_pcasn outn vcp topn vdd sg13_lv_pmos w=8.7u l=1u ng=3 ad=2.088p as=2.088p pd=13.04u ps=13.04u
* NMOS cascode: 3 units, gate driven by the boost stage
xm_ncasn outn boostn foldn vss sg13_lv_nmos w=2.1u l=0.5u ng=3 ad=0.504p as=0.504p pd=4.24u ps=4.24u
* fixed sink: 3 units on vbn
xm_sinkn foldn vbn vss vss sg13_lv_nmos w=7.2u l=3u ng=3 ad=1.728p as=1.728p pd=11.04u ps=11.04u
* CMFB sink: 3 units, with m_sinkn 43 um^2
xm_cmsinkn foldn cmfb vss vss sg13_lv_nmos w=7.2u l=3u ng=3 ad=1.728p as=1.728p pd=11.04u ps=11.04u

* cascode boost, p side
* boost input: deep weak inversion, its gate-source voltage sets the folding node
* A quarter unit of current holds the folding node near 0.33 V at the slow corner and
* keeps the boost loop slower than the folding node, where a whole unit rang at 300 MHz.
xm_bampp boostp_mid foldp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* NMOS cascode unit for the boost gain
xm_bcasp boostp vcn boostp_mid vss sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* PMOS cascode, quarter unit
xm_bpcasp boostp vcp boostp_top vdd sg13_lv_pmos w=0.75u l=1u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* source, quarter unit, 0.75 uA
xm_bsrcp boostp_top vbp vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* cascode boost, n side
* boost input, mirror of m_bampp
xm_bampn boostn_mid foldn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* NMOS cascode unit for the boost gain
xm_bcasn boostn vcn boostn_mid vss sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* PMOS cascode, quarter unit
xm_bpcasn boostn vcp boostn_top vdd sg13_lv_pmos w=0.75u l=1u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* source, quarter unit, 0.75 uA
xm_bsrcn boostn_top vbp vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* CMFB sensing
* sense: 100 fF, bottom plate on the output
xc_sensep cmfb outp cap_cmim w=8.11u l=8.11u
* sense, mirror
xc_sensen cmfb outn cap_cmim w=8.11u l=8.11u

* CMFB refresh, p side
* refresh: 100 fF, a quarter or more of the CMFB node so the level settles in a few cycles
xc_refreshp refreshp_top refreshp_bot cap_cmim w=8.11u l=8.11u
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
* refresh: 100 fF
xc_refreshn refreshn_top refreshn_bot cap_cmim w=8.11u l=8.11u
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

* wire loads
xw_tail tail vss cparasitic c=3f
xw_foldp foldp vss cparasitic c=2f
xw_foldn foldn vss cparasitic c=2f
xw_topp topp vss cparasitic c=1f
xw_topn topn vss cparasitic c=1f
xw_cmfb cmfb vss cparasitic c=2f
xw_boostp boostp vss cparasitic c=1f
xw_boostn boostn vss cparasitic c=1f
xw_boostp_mid boostp_mid vss cparasitic c=1f
xw_boostn_mid boostn_mid vss cparasitic c=1f
xw_boostp_top boostp_top vss cparasitic c=1f
xw_boostn_top boostn_top vss cparasitic c=1f
xw_refreshp_top refreshp_top vss cparasitic c=1f
xw_refreshp_bot refreshp_bot vss cparasitic c=1f
xw_refreshn_top refreshn_top vss cparasitic c=1f
xw_refreshn_bot refreshn_bot vss cparasitic c=1f
.ends ota2
