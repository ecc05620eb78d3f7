# Reference gating and decisions of the phases deck

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice phases} {
    source [file join $root tcl $library.tcl]
}
set folder [bench_env SIGNOFF_DIR]

# check that the transient reached its end
set figures [ngspice_figures [read_text [file join $folder run.log]]]
set rows [ngspice_table [file join $folder phases.txt]]
set end_time [ngspice_figure $figures end_s]
if {[lindex $rows end 0] < $end_time * (1.0 - 1e-6)} {
    error [format "the transient stopped at %.4e s, before its end at %.4e s" [lindex $rows end 0] $end_time]
}

# gaps, decision margin and gate levels
set timing [reference_timing $rows [ngspice_figure $figures window_start_s]]
foreach name {off_gap_ns on_gap_ns integ1_on_ns decision_margin_ns} {
    puts [format "%s = %.3f" $name [dict get $timing $name]]
}
puts [format "decision_edges = %d" [dict get $timing decision_edges]]
foreach name {gate_high_v gate_low_v} {
    puts [format "%s = %.4f" $name [dict get $timing $name]]
}
puts [format "over_rail_mv = %.1f" [dict get $timing over_rail_mv]]
