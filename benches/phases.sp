* Elvos reference gating and decisions against the clock phases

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
.include ../spice/elvos.spice
.include supplies.sp
.param vdd=1.2 vrefp=1.0 vrefn=0.2 vcm=0.6
.param period=390.625n cycles=14 tend={cycles*period} wstart={4*period}
.option method=gear reltol=1e-4 abstol=1e-11 cshunt=1e-15

* the combiner's inputs on plain loads of the capacitance that it presents
.subckt combiner clk rst y1 y2 vdd vss
xw_clk clk vss cparasitic c=10f
xw_rst rst vss cparasitic c=10f
xw_y1 y1 vss cparasitic c=3f
xw_y2 y2 vss cparasitic c=5f
.ends combiner

* clock, high in phase 1 from a quarter period
.param clock_delay={period/4}
.include clock.sp

* reset through power-up, released in phase 1 after two and a half cycles
vrstsrc rstsrc 0 pwl(0 {vdd} {2.5*period} {vdd} {2.5*period+1n} 0)
rrst rstsrc rst 100

* -6 dBFS DC input through its source impedance, so both decisions change often
.param vin={0.501187*(vrefp-vrefn)}
vinpsrc inpsrc 0 {vcm+vin/2}
rinp inpsrc vinp 100
vinnsrc innsrc 0 {vcm-vin/2}
rinn innsrc vinn 100
rtrim trim 0 1k

xelvos vinp vinn vrefp vrefn ibias clk rst trim trim trim trim trim trim
+ y1 y2 vdd 0 elvos
cy1 y1 0 10f
cy2 y2 0 10f

.csparam tend={tend}
.csparam wstart={wstart}

.control
save v(vdd) v(xelvos.p1e) v(xelvos.p1) v(y1) v(y2)
+ v(xelvos.xinteg1.dpp) v(xelvos.xinteg1.dpn) v(xelvos.xinteg1.dnp) v(xelvos.xinteg1.dnn)
+ v(xelvos.xinteg2.apy1) v(xelvos.xinteg2.apy1b) v(xelvos.xinteg2.apy2) v(xelvos.xinteg2.apy2b)
+ v(xelvos.xinteg2.any1) v(xelvos.xinteg2.any1b) v(xelvos.xinteg2.any2) v(xelvos.xinteg2.any2b)
* The run powers up from zero, because the latches would make the operating point metastable.
* A 2 ns step limit stopped the slow run at 134 ns, with the timestep too small while
* the first comparator resolved on the rising supply, so the limit is 1 ns.
tran 0.1n $&tend 0 1n uic

* every time point, for the gaps that the post-processing script reads
set wr_singlescale
wrdata phases.txt v(vdd) v(xelvos.p1e) v(xelvos.p1) v(y1) v(y2)
+ v(xelvos.xinteg1.dpp) v(xelvos.xinteg1.dpn) v(xelvos.xinteg1.dnp) v(xelvos.xinteg1.dnn)
+ v(xelvos.xinteg2.apy1) v(xelvos.xinteg2.apy1b) v(xelvos.xinteg2.apy2) v(xelvos.xinteg2.apy2b)
+ v(xelvos.xinteg2.any1) v(xelvos.xinteg2.any1b) v(xelvos.xinteg2.any2) v(xelvos.xinteg2.any2b)
echo "window_start_s = $&wstart"
echo "end_s = $&tend"
.endc
.end
