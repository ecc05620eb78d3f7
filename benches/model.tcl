# Model parameters from the blocks, then the model's SNDR

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice netlist coefficients linearity blocks model} {
    source [file join $root tcl $library.tcl]
}

set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set folder [bench_env SIGNOFF_DIR]
set temperature [bench_env SIGNOFF_TEMP]
set supply [bench_env SIGNOFF_VDD]
set seed [bench_env SIGNOFF_SEED]
fconfigure stdout -buffering line
if {![string is integer -strict $seed]} {
    error "SIGNOFF_SEED is '$seed', not an integer"
}
puts "model: corner [bench_env SIGNOFF_CORNER], seed $seed"

# block simulations at this corner and sample
set parameters [block_parameters $header $netlist $folder $root $temperature $supply]

# list the parameters, each traceable in the log, and keep them for the sweep
puts "parameters (noise figures are estimates from .noise, which has no periodic analysis):"
set channel [open [file join $folder model.params] w]
puts $channel "# model parameters, written by benches/model.tcl"
foreach name [model_parameter_names] {
    set value [format %.6g [dict get $parameters $name]]
    puts "$name = $value"
    puts $channel "$name $value"
}
close $channel
puts [format "k = %.6f" [expr {[dict get $parameters c] * [dict get $parameters a] / [dict get $parameters d]}]]

# the model on a -6 dBFS sine, and again with its noise sources apart
set started [clock milliseconds]
model_build $folder
set shares [model_noise_shares $folder $parameters $seed]
puts [format "  model: %.1f s for ten runs" [expr {([clock milliseconds] - $started) / 1000.0}]]

# in-band noise by source, in V^2 at the input
set scale [expr {[dict get $parameters fs_v] ** 2}]
set sum [dict get $shares sum]
puts "in-band noise at -6 dBFS by source, V^2 at the input and percent of the sum:"
foreach {name label} {ktc1 ktc1_estimate ktc2 ktc2_estimate ota1_white ota1_white_estimate
    ota1_flicker ota1_flicker_estimate ota2_white ota2_white_estimate ota2_flicker ota2_flicker_estimate
    summing_current summing_current_estimate quantization quantization leak leak} {
    set value [dict get $shares $name]
    puts [format "%s_v2 = %.4g" $label [expr {$scale * $value}]]
    puts [format "%s_pct = %.2f" $label [expr {100.0 * $value / $sum}]]
}
puts [format "noise_sum_v2 = %.4g" [expr {$scale * $sum}]]
puts [format "noise_whole_v2 = %.4g" [expr {$scale * [dict get $shares whole]}]]
puts [format "sndr_db = %.2f" [dict get $shares sndr_db]]
