* Elvos modulator
* The combined output Y[2:0] is the combiner's event nodes xcombiner.y2o_d,
* xcombiner.y1o_d and xcombiner.y0o_d in simulation, so it has no analog pins here.
.subckt elvos vinp vinn vrefp vrefn ibias clk rst trim0 trim1 trim2 trim3 trim4 trim5
+ y1 y2 vdd vss

* clocks and bias
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clkgen
xbias ibias vbp vcp vcn vbn vdd vss bias

* stage 1
xinteg1 vinp vinn vrefp vrefn u1p u1n y1 y1b trim0 trim1 trim2 trim3 trim4 trim5 rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss integ1
* Both comparators decide as phase 1 starts, on the held outputs, after every
* reference switch has turned off with p2, so no decision reaches a DAC that is on.
xcomp1 u1p u1n p1 y1 y1b vdd vss comparator

* stage 2
xinteg2 u1p u1n vrefp vrefn u2p u2n y1 y1b y2 y2b rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss integ2
xcomp2 u2p u2n p1 y2 y2b vdd vss comparator

* noise-cancelling combiner, registered on p2 after both decisions
xcombiner p2 rst y1 y2 vdd vss combiner

* wire loads
xwu1p u1p vss cparasitic c=30f
xwu1n u1n vss cparasitic c=30f
xwu2p u2p vss cparasitic c=15f
xwu2n u2n vss cparasitic c=15f
xwy1 y1 vss cparasitic c=20f
xwy1b y1b vss cparasitic c=15f
xwy2 y2 vss cparasitic c=15f
xwy2b y2b vss cparasitic c=10f
xwp1 p1 vss cparasitic c=80f
xwp1b p1b vss cparasitic c=60f
xwp1e p1e vss cparasitic c=60f
xwp1eb p1eb vss cparasitic c=20f
xwp2 p2 vss cparasitic c=60f
xwp2b p2b vss cparasitic c=60f
xwp2e p2e vss cparasitic c=60f
xwp2eb p2eb vss cparasitic c=10f
xwvbp vbp vss cparasitic c=20f
xwvcp vcp vss cparasitic c=20f
xwvcn vcn vss cparasitic c=20f
xwvbn vbn vss cparasitic c=20f
xwvcmo vcmo vss cparasitic c=30f
xwvcmi vcmi vss cparasitic c=30f
.ends elvos
