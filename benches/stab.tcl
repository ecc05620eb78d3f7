# Loop gain of one integrator in both clock phases

# largest differential output swing of each stage, in V
set largest_swing(1) 0.30
set largest_swing(2) 0.32

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice stability netlist} {
    source [file join $root tcl $library.tcl]
}

set stage [lindex $argv 0]
if {$stage ni {1 2}} {
    error "usage: stab.tcl 1|2"
}
set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set folder [bench_env SIGNOFF_DIR]
fconfigure stdout -buffering line

# Flatten both integrators to the form of an extracted netlist. integ1 comes
# from the given netlist, which is flat once it is extracted, and integ2 is
# always the schematic.
set library [netlist_parse [read_text $netlist]]
set library [netlist_merge $library [netlist_parse [read_text [file join $root spice integ2.spice]]]]
foreach integ {integ1 integ2} {
    set flat($integ) [netlist_flatten $library $integ]
}

# break both loops of the stage under test
set tested integ$stage
set flat($tested) [netlist_break_outputs $flat($tested) xota]
set flat($tested) [netlist_break_cmfb $flat($tested) xota xota_cmfb_g]
puts "$tested: [llength $flat($tested)] elements, loops broken at the output cascodes and the CMFB sinks"

set probe {
* loop probe: series voltage and shunt current at the OTA outputs
vprobe_p outp outp_x dc 0 ac {dm_v}
vprobe_n outn outn_x dc 0 ac {-dm_v}
iprobe_p 0 outp_x dc 0 ac {dm_i}
iprobe_n 0 outn_x dc 0 ac {-dm_i}
* loop probe: series voltage and shunt current at the CMFB sink gates
vprobe_cm xota_cmfb_g xota_cmfb dc 0 ac {cm_v}
iprobe_cm 0 xota_cmfb dc 0 ac {cm_i}
* opposite offsets on the summing-node resistors set the output swing
vdc_offp offp vcmi dc {swing_d}
vdc_offn vcmi offn dc {swing_d}
rdc_sp sump offp 1e8
rdc_sn sumn offn 1e8
}
set untested {
rdc_sp sump vcmi 1e8
rdc_sn sumn vcmi 1e8
}

# Both summing nodes and the CMFB node float in a held phase, so resistors set
# the operating point that the clocked circuit reaches. Each summing node sees
# 100 Mohm to VCMI, below the gate leakage of the input pair, and 10 Gohm from
# its output, against 20 kohm of Ci at 1 MHz. The CMFB node gets the refresh
# capacitors' own average: C switched each period on both sides is T/(2 C)
# to the output common mode shifted by VBN - VCMO.
# The shift stays a B-source. With resistors of T/C from each output through
# bench sources at VBN - VCMO, the operating points of phase 2 fell back to
# transient runs, and one of them left the output 0.2 V short of its swing.
set replacements {}
foreach {integ refresh} {integ1 300e-15 integ2 100e-15} {
    set ohms [format %.4g [expr {390.625e-9 / (2 * $refresh)}]]
    set lines [expr {$integ eq $tested ? $probe : $untested}]
    append lines [string map [list @OHMS@ $ohms] {rdc_fp sump outp 1e10
rdc_fn sumn outn 1e10
bdc_shift cm_shift 0 v=(v(outp) + v(outn))/2 + v(vbn) - v(vcmo)
rdc_cm cm_shift xota_cmfb @OHMS@}]
    set names {}
    foreach line [split $lines \n] {
        if {[regexp {^[a-z]} $line]} {
            lappend names [lindex $line 0]
        }
    }
    netlist_require_new $flat($integ) {cm_shift offp offn} $names
    netlist_require_nets $flat($integ) {sump sumn vcmi outp outn vbn vcmo xota_cmfb}
    dict set replacements $integ [list $flat($integ) [split [string trim $lines] \n]]
}
write_text [file join $folder probed_cells.spice] [netlist_write $library $replacements]

# Tian's combination of the two injections, then the crossover and its margin
set margin_lines {  let t = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  wrdata @LOOP@loop_ph{$phase}.txt t_db t_deg
  meas ac f_cross when t_db=0 cross=last
  meas ac ph_cross find t_deg at=f_cross
  let margin = 180 + ph_cross
  echo "result $phase @LOOP@fc_hz $&f_cross"
  echo "result $phase @LOOP@pm_deg $&margin"}

# nets of the loop under test
set instance xinteg$stage
set output [expr {$stage == 1 ? "u1" : "u2"}]

# Find the offset that puts the output at the swing, scaling it by the swing
# reached, then take the gain at 10 Hz there.
# Every operating point starts from a reset, because sources altered in place
# sometimes left the next operating point without convergence.
set swing_lines {}
foreach {name sign} {pos 1 neg -1} {
    append swing_lines [string map [list @NAME@ $name @TARGET@ [expr {$sign * $largest_swing($stage)}] \
        @I@ $instance @U@ $output] {
  let offset = -(@TARGET@)/200
  set offset = "$&offset"
  repeat 5
    set used = "$offset"
    alterparam swing_d=$used
    reset
    op
    let reached = v(@U@p) - v(@U@n)
    echo "offset $used V gives $&reached V"
    if abs(reached - (@TARGET@)) < 1e-3
      break
    end
    let offset = $used*(@TARGET@)/reached
    set offset = "$&offset"
  end
  echo "result 2 swing_@NAME@_v $&reached"
  alterparam swing_d=$used
  reset
  ac dec 20 10 1k
  let ota_gain = db((v(@I@.outp_x) - v(@I@.outn_x))/(v(@I@.sumn) - v(@I@.sump)))
  meas ac ota_db find ota_gain at=10
  echo "result 2 ota_@NAME@_db $&ota_db"}]
}

set deck [file join $folder stab.sp]
write_text $deck [string map [list @DM_MARGIN@ [string map {@LOOP@ ""} $margin_lines] \
    @CM_MARGIN@ [string map {@LOOP@ cm_} $margin_lines] @SWING@ $swing_lines \
    @HEADER@ $header @ROOT@ $root @I@ $instance @U@ $output] {* Elvos integrator loop gain
.include @HEADER@
.include probed_cells.spice
.include @ROOT@/benches/supplies.sp
.param ph=1 dm_v=1 dm_i=0 cm_v=0 cm_i=0 swing_d=0
.param on1={ph == 1 ? vdd : 0} on2={ph == 2 ? vdd : 0}
* A 1 Tohm shunt on every node, 100 times the largest bench resistor, lets
* Newton converge at slow with the output at its swing. Without it gmin and
* source stepping failed on the extraction and the transient fallback put the
* output at -0.20 V instead of +0.30 V.
.option method=gear reltol=1e-4 rshunt=1e12

* phases held
vp1 p1 0 {on1}
vp1e p1e 0 {on1}
vp1b p1b 0 {vdd-on1}
vp1eb p1eb 0 {vdd-on1}
vp2 p2 0 {on2}
vp2e p2e 0 {on2}
vp2b p2b 0 {vdd-on2}
vp2eb p2eb 0 {vdd-on2}

* decisions held, reset off, trim 0, inputs at common mode
vy1 y1 0 {vdd}
vy1b y1b 0 0
vy2src y2src 0 {vdd}
ry2 y2src q2 100
vy2bsrc y2bsrc 0 0
ry2b y2bsrc q2b 100
vrst rst 0 0
rtrim trim 0 1k
vinpsrc inpsrc 0 {vcm}
rinp inpsrc vinp 100
vinnsrc innsrc 0 {vcm}
rinn innsrc vinn 100

* both integrators with their comparators
xbias ibias vbp vcp vcn vbn vdd 0 bias
xinteg1 vinp vinn vrefp vrefn u1p u1n y1 y1b trim trim trim trim trim trim rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ1
xcomp1 u1p u1n p1 c1 c1b vdd 0 comparator
xinteg2 u1p u1n vrefp vrefn u2p u2n y1 y1b q2 q2b rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ2
xcomp2 u2p u2n p1 c2 c2b vdd 0 comparator

.control
foreach phase 1 2
  alterparam ph=$phase

  * differential loop, voltage then current injection
  alterparam dm_v=1
  alterparam dm_i=0
  alterparam cm_v=0
  alterparam cm_i=0
  reset
  ac dec 20 10 1g
  let vx = v(@I@.outp_x) - v(@I@.outn_x)
  let vy = v(@U@p) - v(@U@n)
  let ota_gain = db(vx/(v(@I@.sumn) - v(@I@.sump)))
  meas ac ota_db find ota_gain at=10
  echo "result $phase ota_db $&ota_db"
  let tv = -vx/vy
  set voltage_run = $curplot
  alterparam dm_v=0
  alterparam dm_i=1
  reset
  ac dec 20 10 1g
  let ti = 2/(i(v.@I@.vprobe_n) - i(v.@I@.vprobe_p)) - 1
@DM_MARGIN@

  * common-mode loop, voltage then current injection
  alterparam dm_i=0
  alterparam cm_v=1
  reset
  ac dec 20 10 1g
  let tv = -v(@I@.xota_cmfb)/v(@I@.xota_cmfb_g)
  set voltage_run = $curplot
  alterparam cm_v=0
  alterparam cm_i=1
  reset
  ac dec 20 10 1g
  let ti = 1/(-i(v.@I@.vprobe_cm)) - 1
@CM_MARGIN@
end

* OTA gain at both ends of the stage's swing, phase 2 held
alterparam ph=2
alterparam dm_v=1
alterparam cm_i=0
@SWING@

.endc
.end
}]

set log [ngspice_run $deck]

# Fail on an operating point that ngspice found by a transient run, because
# such a run cannot settle against the 10 Gohm feedback.
if {[string first "Transient op started" $log] >= 0} {
    error "an operating point of $deck fell back to a transient run"
}

set results [dict create]
foreach line [split $log \n] {
    if {[regexp {^result (\d) (\w+) (\S+)$} $line -> phase name value]} {
        dict set results ph${phase}_$name $value
    }
}

# each phase, then the worse phase of each loop
foreach phase {1 2} {
    puts [format "ph%d_crossover_mhz = %.3f" $phase [expr {1e-6 * [ngspice_figure $results ph${phase}_fc_hz]}]]
    puts [format "ph%d_pm_deg = %.2f" $phase [ngspice_figure $results ph${phase}_pm_deg]]
    puts [format "ph%d_cm_crossover_mhz = %.3f" $phase [expr {1e-6 * [ngspice_figure $results ph${phase}_cm_fc_hz]}]]
    puts [format "ph%d_cm_pm_deg = %.2f" $phase [ngspice_figure $results ph${phase}_cm_pm_deg]]
    puts [format "ph%d_ota_gain_db = %.2f" $phase [ngspice_figure $results ph${phase}_ota_db]]
}
puts [format "pm_deg = %.2f" [worst_of [ngspice_figure $results ph1_pm_deg] [ngspice_figure $results ph2_pm_deg]]]
puts [format "cm_pm_deg = %.2f" [worst_of [ngspice_figure $results ph1_cm_pm_deg] [ngspice_figure $results ph2_cm_pm_deg]]]
puts [format "ota_gain_db = %.2f" [worst_of [ngspice_figure $results ph1_ota_db] [ngspice_figure $results ph2_ota_db]]]

# check each end of the swing, then its gain
foreach {name sign} {pos 1 neg -1} {
    set reached [ngspice_figure $results ph2_swing_${name}_v]
    set target [expr {$sign * $largest_swing($stage)}]
    if {abs($reached - $target) > 2e-3} {
        error "the output reached $reached V, not the swing of $target V"
    }
    set gain($name) [ngspice_figure $results ph2_ota_${name}_db]
    puts [format "swing_%s_v = %.4f" $name $reached]
    puts [format "ota_gain_%s_db = %.2f" $name $gain($name)]
}
set worse [expr {$gain(pos) <= $gain(neg) ? "pos" : "neg"}]
puts [format "ota_gain_swing_db = %.2f" $gain($worse)]
puts [format "swing_v = %.4f" [ngspice_figure $results ph2_swing_${worse}_v]]
