* First integrator
.subckt integ1 vinp vinn vrefp vrefn outp outn y1 y1b trim0 trim1 trim2 trim3 trim4 trim5 rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* amplifier, ladder and trim
xota sumn sump outp outn vcmo vbp vcp vcn vbn p1 p1b p2 p2b vdd vss ota1
xladder vrefp vrefn vcmo vcmi vt5 vt7 vss ladder
xtrim topp topn vcmo vt5 vt7 trim0 trim1 trim2 trim3 trim4 trim5 p2r vdd vss trim

* sampling capacitor Cs1, p side: four 0.5 pF units (w=l=18.2u), top plate on the summing side
xcsp1 topp botp cap_cmim w=18.2u l=18.2u
xcsp2 topp botp cap_cmim w=18.2u l=18.2u
xcsp3 topp botp cap_cmim w=18.2u l=18.2u
xcsp4 topp botp cap_cmim w=18.2u l=18.2u
* integrating capacitor Ci1, p side: sixteen units for a = 0.25
xcip1 sump outp cap_cmim w=18.2u l=18.2u
xcip2 sump outp cap_cmim w=18.2u l=18.2u
xcip3 sump outp cap_cmim w=18.2u l=18.2u
xcip4 sump outp cap_cmim w=18.2u l=18.2u
xcip5 sump outp cap_cmim w=18.2u l=18.2u
xcip6 sump outp cap_cmim w=18.2u l=18.2u
xcip7 sump outp cap_cmim w=18.2u l=18.2u
xcip8 sump outp cap_cmim w=18.2u l=18.2u
xcip9 sump outp cap_cmim w=18.2u l=18.2u
xcip10 sump outp cap_cmim w=18.2u l=18.2u
xcip11 sump outp cap_cmim w=18.2u l=18.2u
xcip12 sump outp cap_cmim w=18.2u l=18.2u
xcip13 sump outp cap_cmim w=18.2u l=18.2u
xcip14 sump outp cap_cmim w=18.2u l=18.2u
xcip15 sump outp cap_cmim w=18.2u l=18.2u
xcip16 sump outp cap_cmim w=18.2u l=18.2u

* sampling capacitor Cs1, n side: four 0.5 pF units (w=l=18.2u), top plate on the summing side
xcsn1 topn botn cap_cmim w=18.2u l=18.2u
xcsn2 topn botn cap_cmim w=18.2u l=18.2u
xcsn3 topn botn cap_cmim w=18.2u l=18.2u
xcsn4 topn botn cap_cmim w=18.2u l=18.2u
* integrating capacitor Ci1, n side: sixteen units for a = 0.25
xcin1 sumn outn cap_cmim w=18.2u l=18.2u
xcin2 sumn outn cap_cmim w=18.2u l=18.2u
xcin3 sumn outn cap_cmim w=18.2u l=18.2u
xcin4 sumn outn cap_cmim w=18.2u l=18.2u
xcin5 sumn outn cap_cmim w=18.2u l=18.2u
xcin6 sumn outn cap_cmim w=18.2u l=18.2u
xcin7 sumn outn cap_cmim w=18.2u l=18.2u
xcin8 sumn outn cap_cmim w=18.2u l=18.2u
xcin9 sumn outn cap_cmim w=18.2u l=18.2u
xcin10 sumn outn cap_cmim w=18.2u l=18.2u
xcin11 sumn outn cap_cmim w=18.2u l=18.2u
xcin12 sumn outn cap_cmim w=18.2u l=18.2u
xcin13 sumn outn cap_cmim w=18.2u l=18.2u
xcin14 sumn outn cap_cmim w=18.2u l=18.2u
xcin15 sumn outn cap_cmim w=18.2u l=18.2u
xcin16 sumn outn cap_cmim w=18.2u l=18.2u

* input switches: transmission gates for 0.2 to 1.0 V
* Worst near 0.6 V at the slow corner, about 4.7 kOhm, still 17 time constants of Cs1 in phase 1.
xminp botp p1 vinp vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmipp botp p1b vinp vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xminn botn p1 vinn vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmipn botn p1b vinn vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* reference switches: PMOS alone to 1.0 V, NMOS alone to 0.2 V
* 16u and 8u keep the reference path near 150 ohm, so its pole with Cs1 sits far above crossover
xmrpp botp dpp vrefp vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmrnp botp dnp vrefn vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmrpn botn dpn vrefp vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmrnn botn dnn vrefn vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* top-plate switches on the early phases: vcmi in phase 1, summing node in phase 2
xmcp topp p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcn topn p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsp topp p2e sump vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmsn topn p2e sumn vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* integrating phase, held off in reset
* Reset holds the summing nodes through narrow switches, so no charge may be moved
* onto them while it is asserted, and the integrator leaves reset empty.
xmr1 mr2 p2b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmr2 p2r rst mr2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmr3 p2r p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr4 p2r rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr5 p2rb p2r vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr6 p2rb p2r vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reference delay: one 3 uA bias unit charges dly, about 12 ns at every corner on the extraction
* The bottom plates are first shorted together for this time, so each summing node
* takes two half steps of the largest input and stays above VSS.
xmt1 mts vbp vdd vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmt2 dly p2rb mts vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt3 dly p2rb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcdly dly vss cap_cmim w=5.76u l=5.76u
* 0.3u/1u inverter limits the crowbar on the slow ramp, and drives one gate only
xmt4 dlyb dly vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmt5 dlyb dly vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 2u/1u: p2d and p2db each drive four gating stacks and their wires
xmt6 p2d dlyb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt7 p2d dlyb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt8 p2db p2d vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt9 p2db p2d vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* plate share: shb = nand(p2r, p2db), sh its complement
xms1 shb p2r vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms2 shb p2db vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms3 shb p2r mss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms4 mss p2db vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms5 sh shb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xms6 sh shb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* share gate pair: twice the input switches, because it works at the input common mode
xmjn botp sh botn vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmjp botp shb botn vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* hold delay: one 3 uA bias unit charges dlyh from the rise of p2d, so p2h comes
* after the gate ramps at every corner, since both run on the same bias units
xmh1 mhs vbp vdd vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmh2 dlyh p2db mhs vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmh3 dlyh p2db vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcdlyh dlyh vss cap_cmim w=6.8u l=6.8u
* 0.3u/1u inverter limits the crowbar on the slow ramp
xmh4 dlyhb dlyh vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmh5 dlyhb dlyh vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmh6 p2h dlyhb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmh7 p2h dlyhb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmh8 p2hb p2h vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmh9 p2hb p2h vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DAC gating: dpp = nand(p2, p2d, y1), dnp = nor(p2b, p2db, y1), dpn and dnn the same with y1b
* Each gate turns its reference switch on through one 3 uA bias unit, so the switch
* gate ramps over about 10 ns and the bottom plate moves at about the rate that ota1
* slews. Once the ramp is done, the late phase p2h enables a hold device across the
* bias unit, so Cgd of the switch cannot push the gate past a rail. Turn-off follows
* p2 itself, not the delay, so every reference switch is off before phase 1 starts
* however slow the delay is.
xmap0 dpp p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmap1 dpp p2d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmap2 dpp y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xman0 dpp p2 mak vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xman1 mak p2d map vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xman2 map y1 mas vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xman3 mas vbn vss vss sg13_lv_nmos w=2.4u l=3u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xman4 mas p2h vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbp3 mbs vbp vdd vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmbp4 mbs p2hb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbp0 mbk p2b mbs vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbp1 mbp p2db mbk vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbp2 dnp y1 mbp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbn0 dnp p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbn1 dnp p2db vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbn2 dnp y1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmcp0 dpn p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcp1 dpn p2d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcp2 dpn y1b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcn0 dpn p2 mck vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcn1 mck p2d mcn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcn2 mcn y1b mcs vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcn3 mcs vbn vss vss sg13_lv_nmos w=2.4u l=3u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmcn4 mcs p2h vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdp3 mds vbp vdd vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmdp4 mds p2hb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdp0 mdk p2b mds vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdp1 mdp p2db mdk vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdp2 dnn y1b mdp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdn0 dnn p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdn1 dnn p2db vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdn2 dnn y1b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reset: summing nodes to vcmi and outputs shorted
* The output gate pair works at mid-rail, where a 1.14 V supply leaves it little
* overdrive, so it is as wide as the input switches.
* Ci1 then holds vcmo - vcmi on each side, so the amplifier leaves reset at its own input common mode.
xmrs1 sump rst vcmi vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrs2 sumn rst vcmi vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmro1 outp rst outn vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmro2 outp rstb outn vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmri1 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmri2 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends integ1
