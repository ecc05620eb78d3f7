* Elvos first-integrator settling

* cells and kit models for hand runs (the sign-off tool supplies its own)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/ota1.spice
.include ../spice/ota2.spice
.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/trim.spice
.include ../spice/clkgen.spice
.include ../spice/comparator.spice
.include ../spice/integ1.spice
.include ../spice/integ2.spice
.param vdd=1.2 vrefp=1.0 vrefn=0.2 vcm=0.6
.param period=390.625n long={5*period} coefficient=0.25
* 1 fF on every node, as in the command benches, so that no node is left with none
.option method=gear reltol=1e-4 abstol=1e-11 cshunt=1e-15

* supply and bench reference, 10 ohm with decoupling at the pins
vsupply supply 0 {vdd}
rsupply supply vdd 1
* each 100 nF part with its 50 mOhm series resistance, as in benches/supplies.sp
cdd vdd_esr 0 100n
resr_dd vdd vdd_esr 0.05
vrefpsrc refpsrc 0 {vrefp}
rrefp refpsrc vrefp 10
crefp vrefp_esr 0 100n
resr_refp vrefp vrefp_esr 0.05
vrefnsrc refnsrc 0 {vrefn}
rrefn refnsrc vrefn 10
crefn vrefn_esr 0 100n
resr_refn vrefn vrefn_esr 0.05
ibiassrc 0 ibias dc 10u
rbiassrc 0 ibias 10meg

* The operating point comes from ngspice's transient fallback, because at time zero the
* clock is low and RST is high, so the DAC is held off and both Cs1 bottom plates float.
* They are driven by the input switches in the next phase 1, eight cycles before the
* first step, so the fallback's start leaves nothing in the measured steps.
* The generator holds the clock low (phase 2) for each long phase by gating a free-running pulse.
* step 1 samples x = -1 and integrates it against VREFP on the P side, long phase 2
* step 2 is its mirror. RST clears both integrators before each step.
* RST is released late in phase 1, because the phase edges kick the summing nodes and
* the narrow reset switches need most of the phase to clear that kick.
* times: t1 = step-1 phase 1, t2 = its phase 2, t3 = reset, t4 = step-2 phase 1, t5 = its phase 2
.param t1={8*period} t2={t1+period/2} t3={t2+long} t4={t3+5*period/2} t5={t4+period/2} tend={t5+long}
vfree free 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
vgate gate 0 pwl(0 1 {t2} 1 {t2+1n} 0 {t3} 0 {t3+1n} 1 {t5} 1 {t5+1n} 0)
bclk clksrc 0 v=v(free)*v(gate)
rclk clksrc clk 50
vrstsrc rstsrc 0 pwl(0 {vdd} {t1+150n} {vdd} {t1+151n} 0 {t3} 0 {t3+1n} {vdd} {t4+150n} {vdd} {t4+151n} 0)
rrst rstsrc rst 100
vinpsrc inpsrc 0 pwl(0 {vrefn} {t3} {vrefn} {t3+1n} {vrefp})
rinp inpsrc vinp 100
vinnsrc innsrc 0 pwl(0 {vrefp} {t3} {vrefp} {t3+1n} {vrefn})
rinn innsrc vinn 100
* y1 selects VREFP for the P side in step 1 and VREFN in step 2
vy1src y1src 0 pwl(0 {vdd} {t3} {vdd} {t3+1n} 0)
ry1 y1src y1 100
vy1bsrc y1bsrc 0 pwl(0 0 {t3} 0 {t3+1n} {vdd})
ry1b y1bsrc y1b 100
rtrim trim 0 1k

* first integrator with its loads: the second integrator and both comparators
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias ibias vbp vcp vcn vbn vdd 0 bias
xinteg1 vinp vinn vrefp vrefn u1p u1n y1 y1b trim trim trim trim trim trim rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ1
xcomp1 u1p u1n p1 q1 q1b vdd 0 comparator
xinteg2 u1p u1n vrefp vrefn u2p u2n y1 y1b q2 q2b rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ2
xcomp2 u2p u2n p1 q2 q2b vdd 0 comparator
cq1 q1 0 20f
cq1b q1b 0 20f

.csparam t2={t2}
.csparam t3={t3}
.csparam t5={t5}
.csparam tend={tend}
.csparam coefficient={coefficient}

.control
save v(u1p) v(u1n) v(p2) v(vrefp) v(vrefn) v(xinteg1.sump) v(xinteg1.sumn) v(xinteg1.topp) v(xinteg1.topn)
tran 0.2n $&tend 0 2n

* find each step's start and final value
let u1 = v(u1p) - v(u1n)
wrdata settle_u1.txt u1 v(p2)
let vid = abs(v(xinteg1.sump) - v(xinteg1.sumn))
let w1a = t3 - 100n
let w1b = t3 - 10n
let w2a = tend - 100n
let w2b = tend - 10n
meas tran start1 when v(p2)=0.6 rise=1 from=$&t2
meas tran final1 avg u1 from=$&w1a to=$&w1b
meas tran start2 when v(p2)=0.6 rise=1 from=$&t5
meas tran final2 avg u1 from=$&w2a to=$&w2b
let vref = v(vrefp) - v(vrefn)
meas tran vref1 avg vref from=$&w1a to=$&w1b
meas tran vref2 avg vref from=$&w2a to=$&w2b

* settling: last exit from the 0.1 % band
let band1 = abs(u1 - final1) - 1e-3*abs(final1)
let band2 = abs(u1 - final2) - 1e-3*abs(final2)
meas tran out1 when band1=0 cross=last from=$&start1 to=$&w1b
meas tran out2 when band2=0 cross=last from=$&start2 to=$&w2b

* slewing ends when the input pair leaves full steering
let s1b = start1 + 150n
let s2b = start2 + 150n
meas tran slew1 when vid=0.1 cross=last from=$&start1 to=$&s1b
meas tran slew2 when vid=0.1 cross=last from=$&start2 to=$&s2b

* lowest summing node or top plate over both steps
meas tran sum_min_p min v(xinteg1.sump) from=$&start1 to=$&w2b
meas tran sum_min_n min v(xinteg1.sumn) from=$&start1 to=$&w2b
meas tran top_min_p min v(xinteg1.topp) from=$&start1 to=$&w2b
meas tran top_min_n min v(xinteg1.topn) from=$&start1 to=$&w2b
let sum_min = 0.5*(sum_min_p + sum_min_n - abs(sum_min_p - sum_min_n))
let top_min = 0.5*(top_min_p + top_min_n - abs(top_min_p - top_min_n))
let sum_min_v = 0.5*(sum_min + top_min - abs(sum_min - top_min))

* stage-1 coefficient against the reference at the pins, each step from x = -1 to +1
let error1 = abs(final1/(-2*coefficient*vref1) - 1)
let error2 = abs(final2/(2*coefficient*vref2) - 1)
let coef_error_pct = 50*(error1 + error2 + abs(error1 - error2))

* take the worse of the step and its mirror
let d1 = out1 - start1
let d2 = out2 - start2
let e1 = slew1 - start1
let e2 = slew2 - start2
let time_ns = 0.5e9*(d1 + d2 + abs(d1 - d2))
let slew_end_ns = 0.5e9*(e1 + e2 + abs(e1 - e2))
echo "time_ns = $&time_ns"
echo "slew_end_ns = $&slew_end_ns"
echo "sum_min_v = $&sum_min_v"
echo "final_neg_v = $&final1"
echo "final_pos_v = $&final2"
echo "coef_error_pct = $&coef_error_pct"
.endc
.end
