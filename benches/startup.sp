* Elvos start-up with a supply ramp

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
* 28 cycles: 3 of supply ramp, the 16 that the limit allows, the 4 that the
* final value averages, and 5 to spare
.param period=390.625n ramp=1u cycles=28 tend={cycles*period}
* 1 fF on every node, as in the command benches, so that no node is left with none
.option method=gear reltol=1e-4 abstol=1e-11 cshunt=1e-15

* The operating point comes from ngspice's transient fallback, because at time zero the
* supply is at 0 V and every node of the macro floats. The deck measures the power-up
* from that state, so the fallback is the start that it means.
* supply ramp from zero, ammeter at the pin
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd_bench 1
* each 100 nF part with its 50 mOhm series resistance, as in benches/supplies.sp
cdd vdd_esr 0 100n
resr_dd vdd_bench vdd_esr 0.05
vmeas_vdd vdd_bench vdd 0

* reference through 10 ohm with its decoupling, and the bias current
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

* clock running from the start, high in phase 1 around each whole period
.param clock_delay={0.75*period}
.include clock.sp
rrst rst 0 1k

* inputs at common mode
vinpsrc inpsrc 0 {vcm}
rinp inpsrc vinp 100
vinnsrc innsrc 0 {vcm}
rinn innsrc vinn 100
rtrim trim 0 1k

* the modulator's analog part
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias ibias vbp vcp vcn vbn vdd 0 bias
xinteg1 vinp vinn vrefp vrefn u1p u1n y1 y1b trim trim trim trim trim trim rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ1
xcomp1 u1p u1n p1 y1 y1b vdd 0 comparator
xinteg2 u1p u1n vrefp vrefn u2p u2n y1 y1b y2 y2b rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ2
xcomp2 u2p u2n p1 y2 y2b vdd 0 comparator
cy1 y1 0 10f
cy2 y2 0 10f

.csparam tend={tend}
.csparam period={period}
.csparam cycles={cycles}
.csparam ramp={ramp}

.control
save v(u1p) v(u1n) v(u2p) v(u2n)
tran $&period $&tend 0 4n

* A run that stops short prints no figure, so that the bench fails.
let reached = time[length(time)-1]
if reached lt 0.999*tend
  echo "startup: the run stopped at $&reached s of $&tend s"
  quit 1
end

* common modes in phase 1 of every cycle
linearize v(u1p) v(u1n) v(u2p) v(u2n)
let cm1 = (v(u1p) + v(u1n))/2
let cm2 = (v(u2p) + v(u2n))/2
let last = length(cm1) - 1
let final1 = mean(cm1[last-3,last])
let final2 = mean(cm2[last-3,last])

* cycles after the supply is up until the last one outside 10 mV of final
let outside = (abs(cm1 - final1) gt 0.01) + (abs(cm2 - final2) gt 0.01)
let index = vector(length(cm1))
let late = (outside gt 0)*index
let supply_up = ceil(ramp/period)
let counted = vecmax(late) + 1 - supply_up
let settle_cycles = 0.5*(counted + abs(counted))
echo "settle_cycles = $&settle_cycles"
echo "final_cm1_v = $&final1"
echo "final_cm2_v = $&final2"
.endc
.end
