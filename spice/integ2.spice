* Second integrator
.subckt integ2 u1p u1n vrefp vrefn outp outn y1 y1b y2 y2b rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* amplifier
xota sumn sump outp outn vcmo vbp vcp vcn vbn p1 p1b p2 p2b vdd vss ota2

* capacitors, p side, in 100 fF units (w=l=8.12u): Cs2 four, Ca2 one, Cd2 one, Ci2 five
* Five units of Ci2 give c = 0.8 and ca = d = 0.2, which keeps k = c*a/d at one and
* holds U2 within +-0.32 V, where ota2 keeps its gain at every corner.
xcsp1 topp botp cap_cmim w=8.12u l=8.12u
xcsp2 topp botp cap_cmim w=8.12u l=8.12u
xcsp3 topp botp cap_cmim w=8.12u l=8.12u
xcsp4 topp botp cap_cmim w=8.12u l=8.12u
xcap topp bap cap_cmim w=8.12u l=8.12u
xcdp topp bdp cap_cmim w=8.12u l=8.12u
xcip1 sump outp cap_cmim w=8.12u l=8.12u
xcip2 sump outp cap_cmim w=8.12u l=8.12u
xcip3 sump outp cap_cmim w=8.12u l=8.12u
xcip4 sump outp cap_cmim w=8.12u l=8.12u
xcip5 sump outp cap_cmim w=8.12u l=8.12u

* capacitors, n side, in 100 fF units (w=l=8.12u): Cs2 four, Ca2 one, Cd2 one, Ci2 five
xcsn1 topn botn cap_cmim w=8.12u l=8.12u
xcsn2 topn botn cap_cmim w=8.12u l=8.12u
xcsn3 topn botn cap_cmim w=8.12u l=8.12u
xcsn4 topn botn cap_cmim w=8.12u l=8.12u
xcan topn ban cap_cmim w=8.12u l=8.12u
xcdn topn bdn cap_cmim w=8.12u l=8.12u
xcin1 sumn outn cap_cmim w=8.12u l=8.12u
xcin2 sumn outn cap_cmim w=8.12u l=8.12u
xcin3 sumn outn cap_cmim w=8.12u l=8.12u
xcin4 sumn outn cap_cmim w=8.12u l=8.12u
xcin5 sumn outn cap_cmim w=8.12u l=8.12u

* Cs2 plates: U1 in phase 1, vcmo in phase 2
xmup botp p1 u1p vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmupp botp p1b u1p vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmun botn p1 u1n vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmunp botn p1b u1n vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvp botp p2 vcmo vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvpp botp p2b vcmo vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmvn botn p2 vcmo vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvnp botn p2b vcmo vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* DAC plates: vcmo in phase 1, the reference that Y1 (Ca2) or Y2 (Cd2) selects in phase 2
xmaop bap p1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmaopp bap p1b vcmo vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmaon ban p1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmaonp ban p1b vcmo vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdop bdp p1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdopp bdp p1b vcmo vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdon bdn p1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdonp bdn p1b vcmo vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmarp bap apy1 vrefp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmarn bap any1 vrefn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbrp ban apy1b vrefp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbrn ban any1b vrefn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcrp bdp apy2 vrefp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcrn bdp any2 vrefn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdrp bdn apy2b vrefp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdrn bdn any2b vrefn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* top-plate switches on the early phases
xmcp topp p1e vcmi vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcn topn p1e vcmi vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsp topp p2e sump vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsn topn p2e sumn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* DAC gating: apX = nand(p2, X) drives a PMOS to vrefp, anX = nor(p2b, X) an NMOS to vrefn
xmgy1a apy1 p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy1b apy1 y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy1c apy1 p2 may1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy1d may1 y1 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy1e moy1 p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgy1f any1 y1 moy1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgy1g any1 p2b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgy1h any1 y1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgy1ba apy1b p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy1bb apy1b y1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy1bc apy1b p2 may1b vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy1bd may1b y1b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy1be moy1b p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgy1bf any1b y1b moy1b vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgy1bg any1b p2b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgy1bh any1b y1b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgy2a apy2 p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy2b apy2 y2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy2c apy2 p2 may2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy2d may2 y2 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy2e moy2 p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgy2f any2 y2 moy2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgy2g any2 p2b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgy2h any2 y2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgy2ba apy2b p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy2bb apy2b y2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy2bc apy2b p2 may2b vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy2bd may2b y2b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmgy2be moy2b p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgy2bf any2b y2b moy2b vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgy2bg any2b p2b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgy2bh any2b y2b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* reset: summing nodes to vcmi and outputs shorted
xmrs1 sump rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrs2 sumn rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmro1 outp rst outn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmro2 outp rstb outn vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmri1 rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmri2 rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* wire loads
xwsp sump vss cparasitic c=10f
xwsn sumn vss cparasitic c=10f
xwtp topp vss cparasitic c=10f
xwtn topn vss cparasitic c=10f
xwbp botp vss cparasitic c=10f
xwbn botn vss cparasitic c=10f
xwap bap vss cparasitic c=5f
xwan ban vss cparasitic c=5f
xwdp bdp vss cparasitic c=5f
xwdn bdn vss cparasitic c=5f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwr rstb vss cparasitic c=2f
xway1 apy1 vss cparasitic c=3f
xwny1 any1 vss cparasitic c=3f
xwmy1 may1 vss cparasitic c=0.3f
xwoy1 moy1 vss cparasitic c=0.3f
xway1b apy1b vss cparasitic c=3f
xwny1b any1b vss cparasitic c=3f
xwmy1b may1b vss cparasitic c=0.3f
xwoy1b moy1b vss cparasitic c=0.3f
xway2 apy2 vss cparasitic c=3f
xwny2 any2 vss cparasitic c=3f
xwmy2 may2 vss cparasitic c=0.3f
xwoy2 moy2 vss cparasitic c=0.3f
xway2b apy2b vss cparasitic c=3f
xwny2b any2b vss cparasitic c=3f
xwmy2b may2b vss cparasitic c=0.3f
xwoy2b moy2b vss cparasitic c=0.3f
.ends integ2
