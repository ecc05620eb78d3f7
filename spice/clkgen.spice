* Non-overlapping clock generator

.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* buffer the clock input
* 2u/1u: squares up the bench's 2 ns edges and drives the next stage hard
xm1 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3 clkt clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm4 clkt clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* start phase 1 once phase 2 is done
* 0.5u pmos, 1u series nmos: balanced nand driving four gates
xm5 start1 clkt vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm6 start1 done2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm7 start1 clkt stack1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm8 stack1 done2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1u/0.5u: early phase 1
xm9 early1 start1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm10 early1 start1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* hold the late phase 1 past the early one
* 0.3u/4u nmos into about 25 fF of mim: slow fall sets 2 to 3 ns, fast pmos rise
xm11 slow1 start1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm12 slow1 start1 vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc1 slow1 vss cap_cmim w=3.5u l=3.5u
* 0.5u/0.3u: small restoring inverter limits crowbar on the slow edge
xm13 stretch1 slow1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm14 stretch1 slow1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 0.5u pmos, 1u series nmos: late phase 1 rises with start1 and falls after the stretch
xm15 late1 start1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm16 late1 stretch1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm17 late1 start1 stack1l vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm18 stack1l stretch1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1u/0.5u: late phase 1 complement
xm19 late1b late1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm20 late1b late1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* delay the release of phase 2 after phase 1 ends
* 0.3u/4u nmos into about 55 fF of mim: gap of 4 to 6 ns, about 1.5x over the corners
xm21 sense1 late1b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm22 sense1 late1b vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc2 sense1 vss cap_cmim w=5u l=5u
* 0.5u/0.3u: small restoring inverter limits crowbar on the slow edge
xm23 done1 sense1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm24 done1 sense1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* drive the phase 1 lines
* 1u/0.5u predriver, 4u/2u output in two fingers: edges near 0.25 ns into the switch gates at ss
xm25 drive1e early1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm26 drive1e early1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm27 p1e drive1e vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xm28 p1e drive1e vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xm29 drive1eb start1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm30 drive1eb start1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm31 p1eb drive1eb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xm32 p1eb drive1eb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xm33 drive1 late1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm34 drive1 late1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm35 p1 drive1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xm36 p1 drive1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xm37 drive1b late1b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm38 drive1b late1b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm39 p1b drive1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xm40 p1b drive1b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u

* start phase 2 once phase 1 is done
* 0.5u pmos, 1u series nmos: balanced nand driving four gates
xm41 start2 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm42 start2 done1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm43 start2 clkb stack2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm44 stack2 done1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1u/0.5u: early phase 2
xm45 early2 start2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm46 early2 start2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* hold the late phase 2 past the early one
* 0.3u/4u nmos into about 25 fF of mim: slow fall sets 2 to 3 ns, fast pmos rise
xm47 slow2 start2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm48 slow2 start2 vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc3 slow2 vss cap_cmim w=3.5u l=3.5u
* 0.5u/0.3u: small restoring inverter limits crowbar on the slow edge
xm49 stretch2 slow2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm50 stretch2 slow2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 0.5u pmos, 1u series nmos: late phase 2 rises with start2 and falls after the stretch
xm51 late2 start2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm52 late2 stretch2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm53 late2 start2 stack2l vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm54 stack2l stretch2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1u/0.5u: late phase 2 complement
xm55 late2b late2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm56 late2b late2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* delay the release of phase 1 after phase 2 ends
* 0.3u/4u nmos into about 55 fF of mim: gap of 4 to 6 ns, about 1.5x over the corners
xm57 sense2 late2b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm58 sense2 late2b vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc4 sense2 vss cap_cmim w=5u l=5u
* 0.5u/0.3u: small restoring inverter limits crowbar on the slow edge
xm59 done2 sense2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm60 done2 sense2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* drive the phase 2 lines
* 1u/0.5u predriver, 4u/2u output in two fingers: edges near 0.25 ns into the switch gates at ss
xm61 drive2e early2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm62 drive2e early2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm63 p2e drive2e vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xm64 p2e drive2e vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xm65 drive2eb start2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm66 drive2eb start2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm67 p2eb drive2eb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xm68 p2eb drive2eb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xm69 drive2 late2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm70 drive2 late2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm71 p2 drive2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xm72 p2 drive2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xm73 drive2b late2b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm74 drive2b late2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm75 p2b drive2b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xm76 p2b drive2b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u

* wire loads
* The pin's route is drawn as an estimate too. Without it the CLK node held only two
* gates and the 1 fF shunt, about 0.2 ps against the bench's 50 ohm, and the kit's
* models failed to converge at some CLK rising edges at 70 C.
xw_clk clk vss cparasitic c=20f
xw_clkb clkb vss cparasitic c=1f
xw_clkt clkt vss cparasitic c=3f
xw_start1 start1 vss cparasitic c=3f
xw_stack1 stack1 vss cparasitic c=0.2f
xw_early1 early1 vss cparasitic c=1f
xw_slow1 slow1 vss cparasitic c=1f
xw_stretch1 stretch1 vss cparasitic c=1f
xw_late1 late1 vss cparasitic c=2f
xw_stack1l stack1l vss cparasitic c=0.2f
xw_late1b late1b vss cparasitic c=2f
xw_sense1 sense1 vss cparasitic c=1f
xw_done1 done1 vss cparasitic c=3f
xw_drive1e drive1e vss cparasitic c=1f
xw_drive1eb drive1eb vss cparasitic c=1f
xw_drive1 drive1 vss cparasitic c=1f
xw_drive1b drive1b vss cparasitic c=1f
xw_start2 start2 vss cparasitic c=3f
xw_stack2 stack2 vss cparasitic c=0.2f
xw_early2 early2 vss cparasitic c=1f
xw_slow2 slow2 vss cparasitic c=1f
xw_stretch2 stretch2 vss cparasitic c=1f
xw_late2 late2 vss cparasitic c=2f
xw_stack2l stack2l vss cparasitic c=0.2f
xw_late2b late2b vss cparasitic c=2f
xw_sense2 sense2 vss cparasitic c=1f
xw_done2 done2 vss cparasitic c=3f
xw_drive2e drive2e vss cparasitic c=1f
xw_drive2eb drive2eb vss cparasitic c=1f
xw_drive2 drive2 vss cparasitic c=1f
xw_drive2b drive2b vss cparasitic c=1f

.ends clkgen
