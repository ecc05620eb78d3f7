* bias voltages from IBIAS
.subckt bias ibias vbp vcp vcn vbn vdd vss

* NMOS reference
* diode: 4 cascode units, gate of the NMOS cascodes in this block
xm_refcas ibias ibias vbn vss sg13_lv_nmos w=2.8u l=0.5u ng=4 ad=0.532p as=0.742p pd=4.32u ps=6.32u
* diode: 10 uA of IBIAS in 3.33 sink units, so each unit mirrors 3 uA
* The extracted integ1 carries about 0.2 pF more on each output than its wire-load
* estimate, and 3 uA a unit gives ota1 the slew current to settle it at the slow corner.
xm_ref vbn vbn vss vss sg13_lv_nmos w=8u l=3u ng=4 ad=1.52p as=2.12p pd=9.72u ps=14.12u

* PMOS cascode gate
* sink unit, 3 uA
xm_cpsink cp_mid vbn vss vss sg13_lv_nmos w=2.4u l=3u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
* cascode unit, holds m_cpsink at the drain voltage of m_ref
xm_cpcas vcp ibias cp_mid vss sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* narrow diode puts vcp about 0.2 V below the source units' saturation
xm_cpdiode vcp vcp vdd vdd sg13_lv_pmos w=0.6u l=1.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* PMOS source gate
* sink unit, 3 uA
xm_bpsink bp_mid vbn vss vss sg13_lv_nmos w=2.4u l=3u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
* cascode unit, as m_cpcas
xm_bpcas vbp ibias bp_mid vss sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* PMOS cascode unit, same density as the OTA cascodes
xm_bppcas vbp vcp bp_top vdd sg13_lv_pmos w=2.9u l=1u ng=1 ad=0.986p as=0.986p pd=6.48u ps=6.48u
* source unit, diode through its cascode
xm_bpsrc bp_top vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* NMOS cascode gate
* source unit, 3 uA
xm_cnsrc cn_top vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* PMOS cascode unit
xm_cnpcas vcn vcp cn_top vdd sg13_lv_pmos w=2.9u l=1u ng=1 ad=0.986p as=0.986p pd=6.48u ps=6.48u
* narrow diode, vcn about 0.25 V above a cascode unit's gate-source voltage
xm_cndiode vcn vcn vss vss sg13_lv_nmos w=0.3u l=3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire loads
xw_cp_mid cp_mid vss cparasitic c=1f
xw_bp_mid bp_mid vss cparasitic c=1f
xw_bp_top bp_top vss cparasitic c=1f
xw_cn_top cn_top vss cparasitic c=1f
.ends bias
