# Checks of the spectrum measurement and the real-number model

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl model.tcl]

# Make a record of bin-centred sines with seeded white Gaussian noise, a DC
# level and an extra tone as the case asks. The noise is sized so that its
# power over the band's bins is snr_db below the first amplitude's sine.
proc spectrum_case_record {fields amplitude} {
    set samples [dict get $fields samples]
    set bin [dict get $fields bin]
    set pi [expr {acos(-1.0)}]
    set first [lindex [dict get $fields amplitude] 0]
    set band_power [expr {$first * $first / 2.0 / 10.0 ** ([dict get $fields snr_db] / 10.0)}]
    set sigma [expr {sqrt($band_power * $samples / 2.0 / [dict get $fields band])}]
    set dc [expr {[dict exists $fields dc] ? [dict get $fields dc] : 0.0}]
    set tone {0 0.0}
    if {[dict exists $fields tone]} {
        set tone [dict get $fields tone]
    }
    lassign $tone tone_bin tone_amplitude

    # draw the noise by Box-Muller from a fixed seed
    expr {srand([dict get $fields seed])}
    set record {}
    for {set n 0} {$n < $samples} {incr n} {
        set normal [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        lappend record [expr {$dc + $amplitude * sin(2.0 * $pi * $bin * $n / $samples)
            + $tone_amplitude * sin(2.0 * $pi * $tone_bin * $n / $samples + 0.3) + $sigma * $normal}]
    }
    if {[dict exists $fields replace]} {
        lassign [dict get $fields replace] index word
        lset record $index $word
    }
    return $record
}

# Run a case's script. An expected failure must fail for the reason the case gives.
proc model_case_catch {fields script} {
    set status [catch {uplevel 1 $script} result]
    if {!$status} {
        return $result
    }
    puts "  failed with: [lindex [split $result \n] 0]"
    if {[dict exists $fields says] && [string first [dict get $fields says] $result] < 0} {
        return "another error: $result"
    }
    return -code error $result
}

# SNDR of a made-up record.
proc check_spectrum {fields folder} {
    set amplitude [lindex [dict get $fields amplitude] 0]
    set record [spectrum_case_record $fields $amplitude]
    set signal [expr {[dict exists $fields signal] ? [dict get $fields signal] : [dict get $fields bin]}]
    set sndr [model_case_catch $fields {sndr_db $record $signal [dict get $fields band]}]
    puts "  spectrum: [llength $record] samples, sine of $amplitude FS at bin $signal, SNDR $sndr dB"
    return $sndr
}

# Drop of the SNDR from the first amplitude to the second with the same noise.
proc check_spectrum_drop {fields folder} {
    set readings {}
    foreach amplitude [dict get $fields amplitude] {
        set sndr [sndr_db [spectrum_case_record $fields $amplitude] [dict get $fields bin] [dict get $fields band]]
        puts "  spectrum: sine of $amplitude FS, SNDR [format %.3f $sndr] dB"
        lappend readings $sndr
    }
    return [expr {[lindex $readings 0] - [lindex $readings 1]}]
}

# Compile the model once for all cases.
proc model_test_folder {folder} {
    set build [file join [file dirname [file dirname $folder]] build model tests]
    if {![info exists ::model_test_built]} {
        puts "  model: compiling into $build"
        model_build $build
        set ::model_test_built 1
    }
    return $build
}

# Parameters of a case: its file, with the names in 'set' replaced and those in 'drop' removed.
proc model_case_params {fields folder} {
    set params [model_read_params [file join $folder [dict get $fields params]]]
    if {[dict exists $fields set]} {
        foreach {name value} [dict get $fields set] {
            dict set params $name $value
        }
    }
    if {[dict exists $fields drop]} {
        foreach name [dict get $fields drop] {
            if {![dict exists $params $name]} {
                error "model_case_params: no parameter '$name' to drop"
            }
            dict unset params $name
        }
    }
    return $params
}

# Signal and noise of one -6 dBFS run, kept for the cases that share it.
proc model_case_band {build params seed} {
    set key [list $params $seed]
    if {![info exists ::model_bands] || ![dict exists $::model_bands $key]} {
        set start [clock milliseconds]
        set band [model_band $build $params $seed]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        puts "  model: -6 dBFS run, seed $seed, SNDR [format %.2f [expr {10.0 * log10([lindex $band 0] / [lindex $band 1])}]] dB in $seconds s"
        dict set ::model_bands $key $band
    }
    return [dict get $::model_bands $key]
}

# SNDR of the model at -6 dBFS, from the mean noise power over the case's seeds.
proc check_model_sndr {fields folder} {
    set build [model_test_folder $folder]
    set seeds [dict get $fields seed]
    set total 0.0
    foreach seed $seeds {
        lassign [model_case_band $build [model_case_params $fields $folder] $seed] signal noise
        set total [expr {$total + $noise}]
    }
    return [expr {10.0 * log10($signal * [llength $seeds] / $total)}]
}

# In-band noise that a case's changes add to its parameter file, in dB of FS^2.
proc check_model_added {fields folder} {
    set build [model_test_folder $folder]
    set seed [dict get $fields seed]
    set base [model_read_params [file join $folder [dict get $fields params]]]
    set noise_base [lindex [model_case_band $build $base $seed] 1]
    set noise [lindex [model_case_band $build [model_case_params $fields $folder] $seed] 1]
    if {$noise <= $noise_base} {
        error "check_model_added: the changes add no noise ($noise against $noise_base)"
    }
    set added [expr {10.0 * log10($noise - $noise_base)}]
    puts "  model: added noise [format %.2f $added] dB FS^2"
    return $added
}

# Sinc2 mean of y for a DC input, or the reason the run fails.
proc check_model_dc {fields folder} {
    set build [model_test_folder $folder]
    set options [dict create samples [dict get $fields samples] dc_fs [dict get $fields dc_fs]]
    set record [model_case_catch $fields {
        model_run $build [model_case_params $fields $folder] [dict get $fields seed] $options
    }]
    if {[string match "another error:*" $record]} {
        return $record
    }
    set mean [sinc2_mean [dict get $record y]]
    puts "  model: DC of [dict get $fields dc_fs] FS reads [format %.5f $mean] FS"
    return $mean
}

# Results that a harness prints from the model's functions, one a line.
proc check_model_functions {fields folder} {
    set build [model_test_folder $folder]
    set program [file join $build model_functions.vvp]
    set sources [list [file join $::model_root model elvos_model.sv] [file join $folder [dict get $fields harness]]]
    exec iverilog -g2012 -o $program {*}$sources 2>@1
    set params [file join $folder [dict get $fields params]]
    set log [exec vvp -n $program +params=$params +seed=1 2>@1]
    if {[regexp -nocase {fatal|error} $log]} {
        error "check_model_functions: vvp failed: $log"
    }
    set values {}
    foreach line [split $log \n] {
        if {[string is double -strict [string trim $line]]} {
            lappend values [string trim $line]
        }
    }
    puts "  model: functions give $values"
    return $values
}

# Noise shares of the model at -6 dBFS: the named shares in FS^2, each divided
# by the case's unit for it.
proc check_model_shares {fields folder} {
    set build [model_test_folder $folder]
    set start [clock milliseconds]
    set shares [model_noise_shares $build [model_case_params $fields $folder] [dict get $fields seed]]
    puts "  model: noise shares in [expr {([clock milliseconds] - $start) / 1000.0}] s"
    set values {}
    foreach {name unit} [dict get $fields report] {
        puts "  model: $name [dict get $shares $name] FS^2"
        lappend values [expr {[dict get $shares $name] / $unit}]
    }
    return $values
}

# A run with the case's noise sources, or the reason it fails.
proc check_model_sources {fields folder} {
    set build [model_test_folder $folder]
    set options [dict create samples 64 dc_fs 0.5 sources [dict get $fields sources]]
    set record [model_case_catch $fields {
        model_run $build [model_case_params $fields $folder] 1 $options
    }]
    return [llength [dict get $record y]]
}
