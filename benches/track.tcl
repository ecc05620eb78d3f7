# Tracking of a -6 dBFS DC input by the whole modulator

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice sinc2 coefficients netlist blocks model} {
    source [file join $root tcl $library.tcl]
}

set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set folder [bench_env SIGNOFF_DIR]
fconfigure stdout -buffering line

# record and input
# A DC input of exactly half scale lets stage 1 idle in a period-4 pattern that the
# sinc2 window averages exactly, which hides the second stage, so the level is -6 dBFS.
set period 390.625e-9
set first_cycle 5
set settle_cycles 16
set window_cycles 100
set input_dbfs -6.0
set input_fs [expr {pow(10.0, $input_dbfs / 20.0)}]
set ref_ohms 10
if {[info exists env(ELVOS_REF_OHMS)]} {
    set ref_ohms $env(ELVOS_REF_OHMS)
}
set end_time [expr {($first_cycle + $settle_cycles + $window_cycles + 1) * $period}]

# link the compiled combiner into the run folder
set rtl [file join $root build elvos_combiner.vvp]
if {![file exists $rtl]} {
    error "missing $rtl; run make build first"
}
file delete [file join $folder elvos_combiner.vvp]
file link -symbolic [file join $folder elvos_combiner.vvp] $rtl

puts "track: $settle_cycles cycles to settle, $window_cycles to average, x = $input_fs FS ($input_dbfs dBFS)"
set deck [file join $folder track.sp]
write_text $deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
    @REF_OHMS@ $ref_ohms @INPUT@ $input_fs @PERIOD@ $period @FIRST@ $first_cycle \
    @SETTLE@ $settle_cycles @WINDOW@ $window_cycles] {* Elvos tracking
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integ2.spice
.include @ROOT@/spice/combiner_cosim.spice
.include @ROOT@/spice/elvos.spice
.include @ROOT@/benches/supplies.sp
.param rref=@REF_OHMS@
.param period=@PERIOD@
.param first={@FIRST@*period} tend={first+(@SETTLE@+@WINDOW@+1)*period}
.param vin={@INPUT@*(vrefp-vrefn)}
.option method=gear reltol=1e-4 abstol=1e-11 cshunt=1e-15

* clock, high in phase 1 from a quarter period, so Y is steady at whole periods
.param clock_delay={period/4}
.include @ROOT@/benches/clock.sp

* reset through power-up, released in phase 1 after four and a half cycles
vrstsrc rstsrc 0 pwl(0 {vdd} {4.5*period} {vdd} {4.5*period+1n} 0)
rrst rstsrc rst 100

* differential input about vcm through its source impedance
vinpsrc inpsrc 0 {vcm+vin/2}
rinp inpsrc vinp 100
vinnsrc innsrc 0 {vcm-vin/2}
rinn innsrc vinn 100

* trim code 0
rtrim trim 0 1k

xelvos vinp vinn vrefp vrefn ibias clk rst trim trim trim trim trim trim
+ y1 y2 vdd 0 elvos
cy1 y1 0 10f
cy2 y2 0 10f

.csparam first={first}
.csparam tend={tend}
.csparam period={period}
.csparam vin={vin}

.control
save v(y1) v(y2) v(vdd) v(vrefp) v(vrefn) v(ibias)
+ i(vmeas_vdd) i(vmeas_vrefp) i(vmeas_vrefn) i(vmeas_ibias)
+ v(xelvos.u1p) v(xelvos.u1n) v(xelvos.u2p) v(xelvos.u2n) v(xelvos.p1)
* The run powers up from zero, because the co-simulated combiner and the latches
* make the operating point alternate between analog and event solutions.
tran $&period $&tend 0 20n uic

* power into the macro over the averaging window
let wstart = first + @SETTLE@*period
let power = v(vdd)*i(vmeas_vdd) + v(vrefp)*i(vmeas_vrefp) + v(vrefn)*i(vmeas_vrefn) + v(ibias)*i(vmeas_ibias)
let vref = v(vrefp) - v(vrefn)
meas tran power_w avg power from=$&wstart to=$&tend
let power_vdd = v(vdd)*i(vmeas_vdd)
let power_vrefp = v(vrefp)*i(vmeas_vrefp)
let power_vrefn = v(vrefn)*i(vmeas_vrefn)
let power_ibias = v(ibias)*i(vmeas_ibias)
meas tran power_vdd_w avg power_vdd from=$&wstart to=$&tend
meas tran power_vrefp_w avg power_vrefp from=$&wstart to=$&tend
meas tran power_vrefn_w avg power_vrefn from=$&wstart to=$&tend
meas tran power_ibias_w avg power_ibias from=$&wstart to=$&tend
meas tran vref_pins avg vref from=$&wstart to=$&tend
meas tran iref_p avg i(vmeas_vrefp) from=$&wstart to=$&tend
meas tran iref_n avg i(vmeas_vrefn) from=$&wstart to=$&tend
let vin_v = vin
print vin_v

* integrator outputs, decisions and phase 1 at every time point
* These are written before linearize, so the last time point shows where the run ended.
set wr_singlescale
let u1 = v(xelvos.u1p) - v(xelvos.u1n)
let u2 = v(xelvos.u2p) - v(xelvos.u2n)
wrdata stages.txt u1 u2 v(y1) v(y2) v(xelvos.p1)

* Y1 at every whole period, and every event of the combined output Y
linearize v(y1)
wrdata output.txt v(y1)
eprint xelvos.xcombiner.y2o_d xelvos.xcombiner.y1o_d xelvos.xcombiner.y0o_d > events.txt
.endc
.end
}]

ngspice_run $deck
set figures [ngspice_figures [read_text [file join $folder track.log]]]

# Return the rows of a time-ordered table interpolated at the given times.
proc table_at {rows times} {
    set result {}
    set index 0
    set count [llength $rows]
    foreach time $times {
        while {$index < $count - 2 && [lindex $rows [expr {$index + 1}] 0] < $time} {
            incr index
        }
        set before [lindex $rows $index]
        set after [lindex $rows [expr {$index + 1}]]
        set start [lindex $before 0]
        set stop [lindex $after 0]
        if {$time < $start || $time > $stop || $stop <= $start} {
            error "no time points around [format %.4e $time] s"
        }
        set weight [expr {($time - $start) / ($stop - $start)}]
        set row {}
        foreach low [lrange $before 1 end] high [lrange $after 1 end] {
            lappend row [expr {$low + $weight * ($high - $low)}]
        }
        lappend result $row
    }
    return $result
}

# check that the transient reached its end
set stages [ngspice_table [file join $folder stages.txt]]
set last_time [lindex $stages end 0]
if {$last_time < $end_time * (1.0 - 1e-6)} {
    error [format "the transient stopped at %.4e s, before its end at %.4e s" $last_time $end_time]
}

# decode Y and Y1 at each whole period of the window
# Y is read from the combiner's event nodes, as the last event at or before each
# period, and Y1 from its pin.
set threshold [expr {[bench_env SIGNOFF_VDD] / 2.0}]
set window_times {}
for {set cycle [expr {$first_cycle + $settle_cycles}]} {$cycle < $first_cycle + $settle_cycles + $window_cycles} {incr cycle} {
    lappend window_times [expr {$cycle * $period}]
}
set events [event_table [file join $folder events.txt] \
    {xelvos.xcombiner.y2o_d xelvos.xcombiner.y1o_d xelvos.xcombiner.y0o_d}]
set combined {}
foreach levels [event_levels $events $window_times] {
    lappend combined [combined_value {*}$levels 0.5]
}
set stage1 {}
foreach row [table_at [ngspice_table [file join $folder output.txt]] $window_times] {
    lappend stage1 [expr {[lindex $row 0] > $threshold ? 1 : -1}]
}
if {[llength $combined] != $window_cycles || [llength $stage1] != $window_cycles} {
    error "read [llength $combined] samples of Y and [llength $stage1] of Y1, expected $window_cycles"
}

# sample both stages in the middle of every phase 1 from the window on
# The integrators hold in phase 1 and both comparators decide as it starts, so
# U1, U2, Y1 and Y2 read there belong to the same cycle. U is read p minus n, and
# a pin above half the supply is +1, as in the combiner. With these signs the
# circuit follows the model as written: each comparator gives +1 for a positive U,
# a +1 decision lowers its own stage and U2, and integ2 takes U1 without inversion.
set times {}
for {set cycle [expr {$first_cycle + $settle_cycles}]} {($cycle + 0.5) * $period < $end_time} {incr cycle} {
    lappend times [expr {($cycle + 0.5) * $period}]
}
set u1 {}
set u2 {}
set y1 {}
set y2 {}
foreach row [table_at $stages $times] time $times {
    lassign $row u1_now u2_now y1_level y2_level phase1
    if {$phase1 < $threshold} {
        error [format "the sample at %.4e s is not in phase 1" $time]
    }
    lappend u1 $u1_now
    lappend u2 $u2_now
    lappend y1 [expr {$y1_level > $threshold ? 1 : -1}]
    lappend y2 [expr {$y2_level > $threshold ? 1 : -1}]
}

# check the decisions against the held outputs
# Each comparator must give +1 when its integrator's differential output is
# positive. Outputs within the margin of zero are left out, because the
# comparator's own offset can turn them either way.
set decision_margin 0.005
foreach stage {1 2} u [list $u1 $u2] y [list $y1 $y2] {
    set wrong [decision_mismatches $u $y $decision_margin]
    if {$wrong > 0} {
        error "stage $stage: $wrong of [llength $y] decisions disagree with the sign of U$stage"
    }
}

# fit the stage coefficients against the reference at the pins
set vref_pins [ngspice_figure $figures vref_pins]
set input_pins [expr {[ngspice_figure $figures vin_v] / $vref_pins}]
set fit [stage_coefficients $u1 $u2 $y1 $y2 $input_pins $vref_pins]

# figures
set mean [sinc2_mean $combined]
set mean_y1 [sinc2_mean $stage1]
puts "samples of Y: $combined"
puts [format "mean_y = %.6f" $mean]
puts [format "mean_y1 = %.6f" $mean_y1]
puts [format "error_pct_fs = %.4f" [expr {100.0 * abs($mean - $input_fs)}]]
puts [format "power_uw = %.2f" [expr {1e6 * [ngspice_figure $figures power_w]}]]
foreach pin {vdd vrefp vrefn ibias} {
    puts [format "power_%s_uw = %.3f" $pin [expr {1e6 * [ngspice_figure $figures power_${pin}_w]}]]
}
puts [format "vref_pins_v = %.6f" $vref_pins]
puts [format "iref_p_ua = %.3f" [expr {1e6 * [ngspice_figure $figures iref_p]}]]
puts [format "iref_n_ua = %.3f" [expr {1e6 * [ngspice_figure $figures iref_n]}]]
puts [format "fit_steps = %d" [dict get $fit steps]]
foreach name {a c ca d k} {
    puts [format "%s = %.5f" $name [dict get $fit $name]]
}
foreach name {k_error_pct residual1_mv residual2_mv step_offset1_mv step_offset2_mv} {
    puts [format "%s = %.4f" $name [dict get $fit $name]]
}
puts [format "input_offset_mv = %.4f" [expr {[dict get $fit step_offset1_mv] / [dict get $fit a]}]]

# the model at this corner, with parameters from its own block simulations
# The model gets the same input in volts, and its mean is read in its own full
# scale, which is the reference at the pins from the block simulations.
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]
set parameters [block_parameters $header $netlist $folder $root [bench_env SIGNOFF_TEMP] [bench_env SIGNOFF_VDD]]
model_build $folder
set model_input [expr {[ngspice_figure $figures vin_v] / [dict get $parameters fs_v]}]
set options [dict create samples $window_cycles startup $settle_cycles dc_fs $model_input]
set model_mean [sinc2_mean [dict get [model_run $folder $parameters $seed $options] y]]
puts [format "model_mean_y = %.6f" $model_mean]
puts [format "model_gap_pct_fs = %.4f" [expr {100.0 * abs($model_mean - $mean)}]]
