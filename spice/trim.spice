* Offset trim array
.subckt trim top_p top_n vcmo vt5 vt7 trim0 trim1 trim2 trim3 trim4 trim5 p2 vdd vss

* Each side carries 63 units of 4.1 fF (w=l=1.6u) in binary groups.
* An enabled bit moves its bottom plates from vcmo in phase 1 to vt5 or vt7 in phase 2, so it
* injects 0.41 fF*V per unit on each side, 0.4 mV at the input for each LSB against 2 pF of Cs1.
* Bit 5 swings the opposite way, which gives its units the weight -32 of two's complement.
* The tops share the Cs1 plate switches, so the array samples like Cs1 and adds no charge while holding.

* bit 0: 1 units a side
* enable gate: NAND with p2, then an inverter, minimum size for a static pin
xmgn0a gb0 p2 gm0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgn0b gm0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp0a gb0 p2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp0b gb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmin0 g0 gb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmip0 g0 gb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* plate switches: levels 0.5 to 0.7 V need both devices at 1.14 V
xmhpn0 bp0 gb0 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhpp0 bp0 g0 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlpn0 bp0 g0 vt5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlpp0 bp0 gb0 vt5 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmhnn0 bn0 gb0 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhnp0 bn0 g0 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlnn0 bn0 g0 vt7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlnp0 bn0 gb0 vt7 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcp0_1 top_p bp0 cap_cmim w=1.6u l=1.6u
xcn0_1 top_n bn0 cap_cmim w=1.6u l=1.6u

* bit 1: 2 units a side
* enable gate: NAND with p2, then an inverter, minimum size for a static pin
xmgn1a gb1 p2 gm1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgn1b gm1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp1a gb1 p2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp1b gb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmin1 g1 gb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmip1 g1 gb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* plate switches: levels 0.5 to 0.7 V need both devices at 1.14 V
xmhpn1 bp1 gb1 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhpp1 bp1 g1 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlpn1 bp1 g1 vt5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlpp1 bp1 gb1 vt5 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmhnn1 bn1 gb1 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhnp1 bn1 g1 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlnn1 bn1 g1 vt7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlnp1 bn1 gb1 vt7 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcp1_1 top_p bp1 cap_cmim w=1.6u l=1.6u
xcp1_2 top_p bp1 cap_cmim w=1.6u l=1.6u
xcn1_1 top_n bn1 cap_cmim w=1.6u l=1.6u
xcn1_2 top_n bn1 cap_cmim w=1.6u l=1.6u

* bit 2: 4 units a side
* enable gate: NAND with p2, then an inverter, minimum size for a static pin
xmgn2a gb2 p2 gm2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgn2b gm2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp2a gb2 p2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp2b gb2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmin2 g2 gb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmip2 g2 gb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* plate switches: levels 0.5 to 0.7 V need both devices at 1.14 V
xmhpn2 bp2 gb2 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhpp2 bp2 g2 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlpn2 bp2 g2 vt5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlpp2 bp2 gb2 vt5 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmhnn2 bn2 gb2 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhnp2 bn2 g2 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlnn2 bn2 g2 vt7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlnp2 bn2 gb2 vt7 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcp2_1 top_p bp2 cap_cmim w=1.6u l=1.6u
xcp2_2 top_p bp2 cap_cmim w=1.6u l=1.6u
xcp2_3 top_p bp2 cap_cmim w=1.6u l=1.6u
xcp2_4 top_p bp2 cap_cmim w=1.6u l=1.6u
xcn2_1 top_n bn2 cap_cmim w=1.6u l=1.6u
xcn2_2 top_n bn2 cap_cmim w=1.6u l=1.6u
xcn2_3 top_n bn2 cap_cmim w=1.6u l=1.6u
xcn2_4 top_n bn2 cap_cmim w=1.6u l=1.6u

* bit 3: 8 units a side
* enable gate: NAND with p2, then an inverter, minimum size for a static pin
xmgn3a gb3 p2 gm3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgn3b gm3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp3a gb3 p2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp3b gb3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmin3 g3 gb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmip3 g3 gb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* plate switches: levels 0.5 to 0.7 V need both devices at 1.14 V
xmhpn3 bp3 gb3 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhpp3 bp3 g3 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlpn3 bp3 g3 vt5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlpp3 bp3 gb3 vt5 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmhnn3 bn3 gb3 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhnp3 bn3 g3 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlnn3 bn3 g3 vt7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlnp3 bn3 gb3 vt7 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcp3_1 top_p bp3 cap_cmim w=1.6u l=1.6u
xcp3_2 top_p bp3 cap_cmim w=1.6u l=1.6u
xcp3_3 top_p bp3 cap_cmim w=1.6u l=1.6u
xcp3_4 top_p bp3 cap_cmim w=1.6u l=1.6u
xcp3_5 top_p bp3 cap_cmim w=1.6u l=1.6u
xcp3_6 top_p bp3 cap_cmim w=1.6u l=1.6u
xcp3_7 top_p bp3 cap_cmim w=1.6u l=1.6u
xcp3_8 top_p bp3 cap_cmim w=1.6u l=1.6u
xcn3_1 top_n bn3 cap_cmim w=1.6u l=1.6u
xcn3_2 top_n bn3 cap_cmim w=1.6u l=1.6u
xcn3_3 top_n bn3 cap_cmim w=1.6u l=1.6u
xcn3_4 top_n bn3 cap_cmim w=1.6u l=1.6u
xcn3_5 top_n bn3 cap_cmim w=1.6u l=1.6u
xcn3_6 top_n bn3 cap_cmim w=1.6u l=1.6u
xcn3_7 top_n bn3 cap_cmim w=1.6u l=1.6u
xcn3_8 top_n bn3 cap_cmim w=1.6u l=1.6u

* bit 4: 16 units a side
* enable gate: NAND with p2, then an inverter, minimum size for a static pin
xmgn4a gb4 p2 gm4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgn4b gm4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp4a gb4 p2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp4b gb4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmin4 g4 gb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmip4 g4 gb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* plate switches: levels 0.5 to 0.7 V need both devices at 1.14 V
xmhpn4 bp4 gb4 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhpp4 bp4 g4 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlpn4 bp4 g4 vt5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlpp4 bp4 gb4 vt5 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmhnn4 bn4 gb4 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhnp4 bn4 g4 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlnn4 bn4 g4 vt7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlnp4 bn4 gb4 vt7 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcp4_1 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_2 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_3 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_4 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_5 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_6 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_7 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_8 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_9 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_10 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_11 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_12 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_13 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_14 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_15 top_p bp4 cap_cmim w=1.6u l=1.6u
xcp4_16 top_p bp4 cap_cmim w=1.6u l=1.6u
xcn4_1 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_2 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_3 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_4 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_5 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_6 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_7 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_8 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_9 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_10 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_11 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_12 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_13 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_14 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_15 top_n bn4 cap_cmim w=1.6u l=1.6u
xcn4_16 top_n bn4 cap_cmim w=1.6u l=1.6u

* bit 5: 32 units a side
* enable gate: NAND with p2, then an inverter, minimum size for a static pin
xmgn5a gb5 p2 gm5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgn5b gm5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp5a gb5 p2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgp5b gb5 trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmin5 g5 gb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmip5 g5 gb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* plate switches: levels 0.5 to 0.7 V need both devices at 1.14 V
xmhpn5 bp5 gb5 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhpp5 bp5 g5 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlpn5 bp5 g5 vt7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlpp5 bp5 gb5 vt7 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmhnn5 bn5 gb5 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhnp5 bn5 g5 vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmlnn5 bn5 g5 vt5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlnp5 bn5 gb5 vt5 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcp5_1 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_2 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_3 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_4 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_5 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_6 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_7 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_8 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_9 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_10 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_11 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_12 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_13 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_14 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_15 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_16 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_17 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_18 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_19 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_20 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_21 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_22 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_23 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_24 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_25 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_26 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_27 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_28 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_29 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_30 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_31 top_p bp5 cap_cmim w=1.6u l=1.6u
xcp5_32 top_p bp5 cap_cmim w=1.6u l=1.6u
xcn5_1 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_2 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_3 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_4 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_5 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_6 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_7 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_8 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_9 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_10 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_11 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_12 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_13 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_14 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_15 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_16 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_17 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_18 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_19 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_20 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_21 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_22 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_23 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_24 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_25 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_26 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_27 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_28 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_29 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_30 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_31 top_n bn5 cap_cmim w=1.6u l=1.6u
xcn5_32 top_n bn5 cap_cmim w=1.6u l=1.6u

.ends trim
