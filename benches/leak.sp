* Elvos top-plate leak below ground

* cells and kit models for hand runs (the sign-off tool supplies its own)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2 vrefp=1.0 vrefn=0.2 vcm=0.6

* The off switches at one top plate of Cs1: 4u to VCMI and 8u to the summing
* node, far sides at 0.4 V, gates held low by a clock driver as in clkgen.
* The plate is swept below ground.
vsupply vdd 0 {vdd}
xdrivep gate vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdriven gate vdd 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vfar far 0 0.4
vplate plate 0 0
xcmi far gate plate 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsum far gate plate 0 sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

.control
dc vplate 0 -0.3 -0.01
let leak = abs(i(vplate))
meas dc leak_0mv find leak at=0
meas dc leak_100mv find leak at=-0.1
meas dc leak_260mv find leak at=-0.26

* charge lost in each ns below ground, in ppm of the full-scale charge of Cs1 (2 pF times 0.8 V)
let leak_0mv_ppm_per_ns = leak_0mv * 1n / 1.6p * 1e6
let leak_100mv_ppm_per_ns = leak_100mv * 1n / 1.6p * 1e6
let leak_260mv_ppm_per_ns = leak_260mv * 1n / 1.6p * 1e6
echo "leak_0mv_ppm_per_ns = $&leak_0mv_ppm_per_ns"
echo "leak_100mv_ppm_per_ns = $&leak_100mv_ppm_per_ns"
echo "leak_260mv_ppm_per_ns = $&leak_260mv_ppm_per_ns"
.endc
.end
