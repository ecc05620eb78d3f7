# Model parameters from the blocks, then the model's SNDR

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice netlist coefficients blocks model} {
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

# the model on a -6 dBFS sine
set started [clock milliseconds]
model_build $folder
set sndr [model_sndr $folder $parameters $seed]
puts [format "  model: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts [format "sndr_db = %.2f" $sndr]
