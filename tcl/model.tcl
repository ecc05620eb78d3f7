# Real-number model runs

set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root tcl spectrum.tcl]

# Compile the model and its testbench once into a folder.
proc model_build {folder} {
    file mkdir $folder
    set sources [list [file join $::model_root model elvos_model.sv] [file join $::model_root model elvos_model_tb.sv]]
    set program [file join $folder elvos_model.vvp]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "model_build: iverilog failed: $message"
    }
    return $program
}

# Read a parameter file of "name value" lines with '#' comments into a dict.
proc model_read_params {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "model_read_params: $path:$number is not 'name value': $line"
        }
        dict set params {*}$line
    }
    return $params
}

# Run the model once and return its record as a dict of the lists y1, y2 and y.
# The options are the testbench's plusargs: samples, startup, and either
# amplitude_dbfs with bin or dc_fs.
proc model_run {folder params seed options} {
    set program [file join $folder elvos_model.vvp]
    if {![file exists $program]} {
        error "model_run: $program is missing; run model_build first"
    }
    if {![string is integer -strict $seed]} {
        error "model_run: seed '$seed' is not an integer"
    }
    if {![dict exists $options samples]} {
        error "model_run: the options give no samples"
    }
    set arguments {}
    dict for {name value} $options {
        if {$name ni {samples startup amplitude_dbfs bin dc_fs}} {
            error "model_run: unknown option '$name'"
        }
        if {![string is double -strict $value]} {
            error "model_run: option $name '$value' is not a number"
        }
        lappend arguments +$name=$value
    }
    set samples [dict get $options samples]

    # write the parameters for this run
    set run "model_[pid]_[incr ::model_runs]"
    set params_path [file join $folder $run.params]
    set out_path [file join $folder $run.txt]
    set channel [open $params_path w]
    dict for {name value} $params {
        puts $channel "$name $value"
    }
    close $channel

    # run, and refuse any message of the simulator
    file delete $out_path
    set status [catch {exec vvp -n $program +params=$params_path +seed=$seed +out=$out_path {*}$arguments 2>@1} log]
    if {$status || [regexp -nocase {fatal|error|warning} $log]} {
        error "model_run: vvp failed: $log"
    }

    # read one line a cycle
    set channel [open $out_path]
    set text [read $channel]
    close $channel
    set record [dict create y1 {} y2 {} y {}]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[llength $line] != 3} {
            error "model_run: line $number of $out_path is not 'y1 y2 y': $line"
        }
        lassign $line y1 y2 y
        if {$y1 ni {0 1} || $y2 ni {0 1} || $y ni {-3 -1 1 3}} {
            error "model_run: line $number of $out_path holds an unknown or impossible value: $line"
        }
        dict lappend record y1 $y1
        dict lappend record y2 $y2
        dict lappend record y $y
    }
    if {$number != $samples} {
        error "model_run: $out_path holds $number samples instead of $samples"
    }
    file delete $params_path $out_path
    return $record
}

# Signal and in-band noise power of y, in FS^2, for a -6 dBFS sine at the odd
# bin nearest 3 kHz in 2^16 samples, after 256 cycles of start-up.
proc model_band {folder params seed} {
    set samples 65536
    set bin 77
    set options [dict create samples $samples startup 256 amplitude_dbfs -6 bin $bin]
    set record [model_run $folder $params $seed $options]

    # Y takes -3, -1, 1 and 3 and its mean is the input in FS units, so it is used unscaled.
    return [spectrum_band [dict get $record y] $bin [expr {$samples / 256}]]
}

# SNDR in dB over 10 kHz at -6 dBFS.
proc model_sndr {folder params seed} {
    lassign [model_band $folder $params $seed] signal noise
    return [expr {10.0 * log10($signal / $noise)}]
}
