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
# The options are the plusargs: samples, startup, either amplitude_dbfs with
# bin or dc_fs, and sources, the noise sources left on (see model_sources).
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
        if {$name eq "sources"} {
            foreach source $value {
                if {$source ni [model_sources]} {
                    error "model_run: unknown noise source '$source'"
                }
            }
            lappend arguments +sources=[expr {[llength $value] ? [join $value ,] : "none"}]
            continue
        }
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

# Noise sources of the model, each with a generator of its own.
proc model_sources {} {
    return {sample1 switch1 white1 current1 flicker1 sample2 switch2 white2 current2 flicker2}
}

# Signal and in-band noise power of y, in FS^2, for a -6 dBFS sine at the odd
# bin nearest 3 kHz in 2^16 samples, after 256 cycles of start-up. Sources,
# where given, are the noise sources left on.
proc model_band {folder params seed {sources all}} {
    set samples 65536
    set bin 77
    set options [dict create samples $samples startup 256 amplitude_dbfs -6 bin $bin]
    if {$sources ne "all"} {
        dict set options sources $sources
    }
    set record [model_run $folder $params $seed $options]

    # Y takes -3, -1, 1 and 3 and its mean is the input in FS units, so it is used unscaled.
    return [spectrum_band [dict get $record y] $bin [expr {$samples / 256}]]
}

# SNDR in dB over 10 kHz at -6 dBFS.
proc model_sndr {folder params seed} {
    lassign [model_band $folder $params $seed] signal noise
    return [expr {10.0 * log10($signal / $noise)}]
}

# Parameters of the same sample with no leak of the first stage: a at 0.25, ca
# and d at c*a so that the cancellation is exact, no gain or settling error, no
# transfer error or coupling. The comparators' offsets stay, because they only
# move the thresholds.
proc model_ideal_params {params} {
    if {![dict exists $params c] || ![string is double -strict [dict get $params c]]} {
        error "model_ideal_params: no coefficient c"
    }
    set d [expr {0.25 * [dict get $params c]}]
    set ideal {ota1_gain_db 200 ota1_gain_swing_db 200 ota2_gain_db 200 ota2_gain_swing_db 200
        settle1_tau_ns 0 settle1_slew_v_per_ns 1e9 settle2_tau_ns 0 settle2_slew_v_per_ns 1e9
        ref_delay_ns 0 nonlin1_k2 0 nonlin1_k3 0 ref_gain1 1 coupling1 0}
    foreach {name value} [concat [list a 0.25 ca $d d $d] $ideal] {
        if {![dict exists $params $name]} {
            error "model_ideal_params: no parameter $name"
        }
        dict set params $name $value
    }
    return $params
}

# In-band noise at -6 dBFS split by source, in FS^2. Each term is the noise of
# a run with its sources alone on less that of a run with every source off,
# over the same record and draws; quantization is the noise of the ideal
# parameters with every source off, and leak what the sample's own parameters
# add to it. A term smaller than the spread of the record can read negative.
# Return a dict of the terms, their sum, and the whole run's noise and SNDR.
proc model_noise_shares {folder params seed} {
    set terms {
        ktc1 {sample1 switch1}
        ktc2 {sample2 switch2}
        ota1_white {white1}
        ota1_flicker {flicker1}
        ota2_white {white2}
        ota2_flicker {flicker2}
        summing_current {current1 current2}
    }
    lassign [model_band $folder $params $seed] signal whole
    set quiet [lindex [model_band $folder $params $seed {}] 1]
    set quantization [lindex [model_band $folder [model_ideal_params $params] $seed {}] 1]
    set shares [dict create quantization $quantization leak [expr {$quiet - $quantization}]]
    dict for {name sources} $terms {
        dict set shares $name [expr {[lindex [model_band $folder $params $seed $sources] 1] - $quiet}]
    }
    set sum 0.0
    dict for {name value} $shares {
        set sum [expr {$sum + $value}]
    }
    dict set shares sum $sum
    dict set shares whole $whole
    dict set shares sndr_db [expr {10.0 * log10($signal / $whole)}]
    return $shares
}
