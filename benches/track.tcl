# Tracking of a -6 dBFS DC input by the whole modulator

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice sinc2 coefficients netlist linearity blocks model track} {
    source [file join $root tcl $library.tcl]
}

set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set folder [bench_env SIGNOFF_DIR]
fconfigure stdout -buffering line

# record and input
# A DC input of exactly half scale lets stage 1 idle in a period-4 pattern that the
# sinc2 window averages exactly, which hides the second stage, so the level is
# -6 dBFS. The parameter level (in FS) sets another one for the sweep of levels.
set settle_cycles 16
set window_cycles 128
set input_fs [expr {pow(10.0, -6.0 / 20.0)}]
if {[info exists env(SIGNOFF_LEVEL)] && $env(SIGNOFF_LEVEL) ne ""} {
    set input_fs $env(SIGNOFF_LEVEL)
}
set ref_ohms 10
if {[info exists env(ELVOS_REF_OHMS)]} {
    set ref_ohms $env(ELVOS_REF_OHMS)
}

puts "track: x = $input_fs FS, reference behind $ref_ohms ohm"
set run [track_run $header $netlist $folder $root $input_fs $settle_cycles $window_cycles $ref_ohms]
dict with run {}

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
set top_min [ngspice_figure $figures top1p_min]
foreach name {top1n_min top2p_min top2n_min} {
    set top_min [expr {min($top_min, [ngspice_figure $figures $name])}]
}
puts [format "top_min_v = %.4f" $top_min]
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
