# The tester's offset from Y against the testbench's offset from the drift of U1

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice sinc2 track offset} {
    source [file join $root tcl $library.tcl]
}

set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set folder [bench_env SIGNOFF_DIR]
fconfigure stdout -buffering line

# The tester's record: 16 cycles skipped after reset, then 512 of Y at code 0
# with both inputs at common mode. On the ideal 1-1 cascade (a = ca = d = 0.25,
# c = 1, worked in a short script outside the project) the sinc2 mean of 512 samples reads 41 offsets from -2.2 to +2.2 mV,
# each from three starting states, within 0.037 mV, and 256 samples within
# 0.15 mV, so 512 is the shortest power of two that resolves the 0.05 mV
# that the trim search allows its measurement.
set settle_cycles 16
set window_cycles 512

# the testbench's measurement, the offset bench on the same header and seed
set drift_folder [file join $folder drift]
file mkdir $drift_folder
set env(SIGNOFF_DIR) $drift_folder
if {[catch {exec tclsh [file join $root benches offset.tcl] 2>@1} drift_log]} {
    error "the offset bench failed: $drift_log"
}
set env(SIGNOFF_DIR) $folder
write_text [file join $drift_folder offset.log] $drift_log
foreach name {before_trim_signed_mv trim_code} {
    if {![regexp -line "^$name = (\\S+)\$" $drift_log -> value] || ![string is double -strict $value]} {
        error "the offset bench printed no $name"
    }
    set drift($name) $value
}
puts [format "drift_mv = %.4f" $drift(before_trim_signed_mv)]
puts [format "trim_code = %d" $drift(trim_code)]

# the tester's measurement on the whole modulator
set record_folder [file join $folder record]
file mkdir $record_folder
set run [track_run $header $netlist $record_folder $root 0.0 $settle_cycles $window_cycles 10]
set full_scale [ngspice_figure [dict get $run figures] vref_pins]
set output [offset_from_output [dict get $run combined] $full_scale]
puts [format "vref_pins_v = %.6f" $full_scale]
puts [format "output_mv = %.4f" $output]
puts [format "gap_mv = %.4f" [expr {abs($output - $drift(before_trim_signed_mv))}]]
