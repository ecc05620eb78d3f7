# SNDR of the model against input level

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
fconfigure stdout -buffering line

if {[llength $argv] != 2} {
    error "usage: model_sweep.tcl RUNS_FOLDER OUTPUT_FOLDER"
}
lassign $argv runs output
file mkdir $output

# pick the worst sample of the sign-off run
# Each model sample leaves its parameters in model.params and prints sndr_db in
# its log. A sample that printed no figure is a failure of that run.
set worst ""
set samples 0
foreach folder [lsort [glob -nocomplain -directory $runs -type d *]] {
    set log [file join $folder command.log]
    set params [file join $folder model.params]
    if {![file exists $log] || ![file exists $params]} {
        error "$folder holds no model log or parameters"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^sndr_db = (\S+)$} $text -> sndr] || ![string is double -strict $sndr]} {
        error "$log prints no sndr_db"
    }
    incr samples
    if {$worst eq "" || $sndr < [lindex $worst 1]} {
        set worst [list $folder $sndr]
    }
}
if {$samples == 0} {
    error "no model samples under $runs"
}
lassign $worst folder worst_sndr
set channel [open [file join $folder header.spice]]
set header [read $channel]
close $channel
if {![regexp -line {^\.option seed=(\d+)} $header -> seed]} {
    error "the header of $folder sets no seed"
}
puts [format "sweep: worst of %d samples is %s, %.2f dB, seed %d" $samples [file tail $folder] $worst_sndr $seed]
set params [model_read_params [file join $folder model.params]]
model_build $output

# sweep the level
# A level whose run fails is recorded as a failure and the sweep goes on.
set samples 65536
set bin 77
set levels {-80 -70 -60 -50 -40 -30 -20 -12 -9 -6 -4 -3 -2 -1 0}
set table [open [file join $output sndr_level.txt] w]
puts $table "# level_dbfs sndr_db, model, worst sample [file tail $folder]"
set failures 0
foreach level $levels {
    set options [dict create samples $samples startup 256 amplitude_dbfs $level bin $bin]
    if {[catch {model_run $output $params $seed $options} record]} {
        incr failures
        puts "  $level dBFS: failed: $record"
        puts $table "# $level failed: [lindex [split $record \n] 0]"
        continue
    }
    set values [dict get $record y]
    if {$level == -6} {
        set spectrum_values $values
    }
    if {[catch {sndr_db $values $bin [expr {$samples / 256}]} sndr]} {
        incr failures
        puts "  $level dBFS: failed: $sndr"
        puts $table "# $level failed: $sndr"
        continue
    }
    puts [format "  %5.1f dBFS: SNDR %.2f dB" $level $sndr]
    puts $table [format "%g %.3f" $level $sndr]
}
close $table

# spectrum at -6 dBFS in dBFS, where a full-scale sine reads 0 dB
if {[info exists spectrum_values]} {
    set channel [open [file join $output spectrum.txt] w]
    puts $channel "# frequency_hz dbfs, model, -6 dBFS, worst sample [file tail $folder]"
    set bin_hz [expr {2.56e6 / $samples}]
    set index 0
    foreach power [spectrum_power $spectrum_values] {
        if {$index > 0 && $power > 0} {
            puts $channel [format "%.3f %.3f" [expr {$index * $bin_hz}] [expr {10.0 * log10($power / 0.5)}]]
        }
        incr index
    }
    close $channel
}
puts "sweep_failures = $failures"
exit [expr {$failures > 0}]
