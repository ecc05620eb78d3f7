* Combiner co-simulation

.subckt combiner clk rst y1 y2 vdd vss supply={vdd}

* sense the inputs
ain [%vd(clk vss) %vd(rst vss) %vd(y1 vss) %vd(y2 vss)] [clk_d rst_d y1_d y2_d] combiner_in

* run the RTL in Icarus
* The name is relative and lowercase because ngspice lowers the case of sim_args.
* The deck's run folder must hold a link elvos_combiner.vvp to the compiled RTL.
* The combined output Y[2:0] stays on these event nodes, which a bench reads with
* eprint. Driving analog pins from them through a dac_bridge stopped the tracking
* run at fast with "timestep too small" at a phase-2 edge, where the same run with
* the outputs left as events ran through; they load no analog block.
acore [clk_d rst_d y1_d y2_d] [y2o_d y1o_d y0o_d] combiner_rtl

* load the inputs like the standard cells
* The bridges draw no current, so these stand in for the gates that the comparators and clkgen drive.
* clk and rst reach five flip-flops each, y1 one flip-flop, y2 a flip-flop and the adder.
xw_clk clk vss cparasitic c=10f
xw_rst rst vss cparasitic c=10f
xw_y1 y1 vss cparasitic c=3f
xw_y2 y2 vss cparasitic c=5f

* Use one threshold at half the supply. Between two thresholds the bridge gives X, and 0 to X to 1
* makes two rising edges in Icarus, so a clock edge that a time step catches in the band clocks twice.
.model combiner_in adc_bridge in_low={0.5*supply} in_high={0.5*supply}
.model combiner_rtl d_cosim simulation="ivlng" sim_args=["elvos_combiner.vvp"]

.ends combiner
