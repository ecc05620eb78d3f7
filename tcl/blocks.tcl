# Block figures for the model

# Collect the cap_cmim units and the extracted wire capacitors of a flat cell
# that join each pair of nets, in either order. Groups map a name to its two
# nets. A group with no unit fails, because its ratio would silently be zero.
proc capacitor_groups {elements groups} {
    set found [dict create]
    dict for {name nets} $groups {
        if {[llength $nets] != 2 || [lindex $nets 0] eq [lindex $nets 1]} {
            error "capacitor group $name needs two different nets, not '$nets'"
        }
        dict set found $name [dict create units {} wires {}]
    }
    foreach tokens $elements {
        set element [lindex $tokens 0]
        switch -- [string index $element 0] {
            x {
                if {[netlist_model $tokens] ne "cap_cmim"} {
                    continue
                }
                set kind units
            }
            c {
                set kind wires
            }
            default {
                continue
            }
        }
        set nodes [lsort [netlist_nodes $tokens]]
        dict for {name nets} $groups {
            if {$nodes eq [lsort $nets]} {
                set group [dict get $found $name]
                dict lappend group $kind $element
                dict set found $name $group
            }
        }
    }
    dict for {name group} $found {
        if {[llength [dict get $group units]] == 0} {
            error "no cap_cmim unit joins [dict get $groups $name] for $name"
        }
    }
    return $found
}

# Return whether a word is a finite number.
proc finite_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Return the ngspice vector that holds one capacitor's value in an instance.
proc capacitor_vector {instance element} {
    if {[string index $element 0] eq "x"} {
        return "@c.$instance.$element.c1\[capacitance\]"
    }
    return "@c.$instance.$element\[capacitance\]"
}

# Read the capacitances that ngspice printed as "@c.PATH[capacitance] = value".
proc capacitor_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(@c\.\S+\[capacitance\])\s*=\s*(\S+)\s*$} $line -> vector value]} {
            if {![finite_number $value] || $value <= 0} {
                error "capacitor $vector reads '$value'"
            }
            dict set values [string tolower $vector] $value
        }
    }
    return $values
}

# Sum each group's capacitors from the printed values. Every capacitor of a
# group must have been printed.
proc capacitor_sums {instance groups values} {
    set sums [dict create]
    dict for {name group} $groups {
        set total 0.0
        foreach element [concat [dict get $group units] [dict get $group wires]] {
            set vector [string tolower [capacitor_vector $instance $element]]
            if {![dict exists $values $vector]} {
                error "no value printed for $vector"
            }
            set total [expr {$total + [dict get $values $vector]}]
        }
        dict set sums $name $total
    }
    return $sums
}

# Stage coefficients from the summed capacitors of both sides, each the mean
# of its two side ratios, and the sampling capacitors each side.
proc stage_ratios {sums} {
    foreach name {cs1 ci1 cs2 ca2 cd2 ci2} {
        foreach side {p n} {
            if {![dict exists $sums $name$side]} {
                error "stage_ratios: no capacitance for $name$side"
            }
            set value [dict get $sums $name$side]
            if {![string is double -strict $value] || $value <= 0} {
                error "stage_ratios: $name$side is '$value'"
            }
            set c($name$side) $value
        }
    }
    set ratios [dict create]
    foreach {coefficient top bottom} {a cs1 ci1 c cs2 ci2 ca ca2 ci2 d cd2 ci2} {
        dict set ratios $coefficient [expr {($c(${top}p) / $c(${bottom}p) + $c(${top}n) / $c(${bottom}n)) / 2}]
    }
    dict set ratios cs1_f [expr {($c(cs1p) + $c(cs1n)) / 2}]
    dict set ratios cs2_f [expr {($c(cs2p) + $c(cs2n)) / 2}]
    return $ratios
}

# Check that a list holds only finite numbers. Tcl reads nan and inf as
# doubles, and ngspice prints them for a failed measurement.
proc require_numbers {what values} {
    if {[llength $values] == 0} {
        error "$what: no values"
    }
    foreach value $values {
        if {![finite_number $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

# Return the frequency of the last 0 dB crossing of a loop gain, interpolated
# in log frequency. A loop that never crosses 0 dB fails.
proc loop_crossover {frequencies gains_db} {
    require_numbers loop_crossover $frequencies
    require_numbers loop_crossover $gains_db
    if {[llength $frequencies] != [llength $gains_db] || [llength $frequencies] < 2} {
        error "loop_crossover: [llength $frequencies] frequencies for [llength $gains_db] gains"
    }
    set crossing ""
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f0 [lindex $frequencies $i-1]
        set f1 [lindex $frequencies $i]
        set g0 [lindex $gains_db $i-1]
        set g1 [lindex $gains_db $i]
        if {$f0 <= 0 || $f1 <= $f0} {
            error "loop_crossover: frequencies must be positive and rising"
        }
        if {$g0 >= 0 && $g1 < 0} {
            set fraction [expr {$g0 / ($g0 - $g1)}]
            set crossing [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
        }
    }
    if {$crossing eq ""} {
        error "loop_crossover: the loop gain never falls through 0 dB"
    }
    return $crossing
}

# Closed-loop time constant in ns of a loop that crosses over at a frequency in Hz.
proc loop_time_constant {crossover_hz} {
    require_numbers loop_time_constant [list $crossover_hz]
    if {$crossover_hz <= 0} {
        error "loop_time_constant: crossover $crossover_hz Hz"
    }
    return [expr {1e9 / (2 * acos(-1) * $crossover_hz)}]
}

# Differential slew rate in V/ns of an output pair whose amplifier steers a
# current (A) fully into one side, with each output carrying its load (F).
proc slew_rate {current load_f} {
    require_numbers slew_rate [list $current $load_f]
    if {$current <= 0} {
        error "slew_rate: current of $current A"
    }
    if {$load_f <= 0} {
        error "slew_rate: load of $load_f F"
    }
    return [expr {1e-9 * $current / $load_f}]
}

# Return the PMOS devices of a flat cell that join the amplifier's tail to VDD.
proc tail_devices {elements amplifier} {
    set found {}
    foreach device [netlist_mos $elements] {
        lassign $device index type drain gate source bulk
        if {$type eq "p" && [lsort [list $drain $source]] eq [lsort [list ${amplifier}_tail vdd]]} {
            set tokens [lindex $elements $index]
            lappend found [list [lindex $tokens 0] [netlist_model $tokens]]
        }
    }
    if {[llength $found] == 0} {
        error "cannot find the tail devices of $amplifier"
    }
    return $found
}

# Element names of an amplifier's MOS devices in a flat cell: each device with
# its drain, gate or source on one of the amplifier's own nets, which carry the
# amplifier's instance name as a prefix in a flattened schematic and as a label
# in an extraction, where the device names themselves are only numbers.
proc amplifier_devices {elements amplifier} {
    set found {}
    foreach device [netlist_mos $elements] {
        lassign $device index type drain gate source bulk
        foreach net [list $drain $gate $source] {
            if {[string match -nocase ${amplifier}_* $net]} {
                lappend found [lindex $elements $index 0]
                break
            }
        }
    }
    if {[llength $found] == 0} {
        error "cannot find a device of $amplifier"
    }
    return $found
}

# Sum the drain currents that ngspice printed as "@n.PATH[ids] = value" for
# the given devices of an instance.
proc tail_current {text instance devices} {
    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(@n\.\S+\[ids\])\s*=\s*(\S+)\s*$} $line -> vector value]} {
            dict set printed [string tolower $vector] $value
        }
    }
    set total 0.0
    foreach device $devices {
        lassign $device element model
        set vector [string tolower "@n.$instance.$element.n$model\[ids\]"]
        if {![dict exists $printed $vector] || ![string is double -strict [dict get $printed $vector]]} {
            error "no drain current printed for $vector"
        }
        set total [expr {$total + abs([dict get $printed $vector])}]
    }
    return $total
}

# Time in ns that a step of the given size takes to settle within a relative
# band at a slew rate (V/ns) and closed-loop time constant (ns): slewing until
# the error is the rate times tau, then a single pole.
proc settling_time {step_v slew_v_per_ns tau_ns band} {
    require_numbers settling_time [list $step_v $slew_v_per_ns $tau_ns $band]
    set step [expr {abs($step_v)}]
    set linear [expr {$slew_v_per_ns * $tau_ns}]
    if {$step <= $linear} {
        return [expr {$tau_ns * log(1.0 / $band)}]
    }
    return [expr {($step - $linear) / $slew_v_per_ns + $tau_ns * log($linear / ($band * $step))}]
}

# Split a noise sweep of a circuit held in phase 2 into its parts. The
# input-referred density (V^2/Hz) is taken as white + flicker/f + current/f^2,
# fitted by least squares in relative error from fit_from_hz to fit_to_hz, so
# that the white level is not read where flicker still adds to it. The
# current/f^2 part is noise current into the summing nodes (the gate current
# of the phase-2 switches and of the input pair), which the held phase
# integrates on Ci without end; the switched circuit integrates it for one
# cycle only, so it is returned apart. A flicker or current part that comes
# out negative is set to zero and the rest fitted again. The white density
# carried through the loop, out * white / in integrated by the trapezoid rule
# over the whole sweep, is the variance that one sample a cycle holds (V^2).
# Return the flicker coefficient (V^2), the current coefficient (V^2 Hz), the
# white input density (V^2/Hz) and the sampled variance (V^2).
proc noise_split {frequencies input_v2 output_v2 fit_from_hz fit_to_hz} {
    foreach list [list $frequencies $input_v2 $output_v2] {
        require_numbers noise_split $list
    }
    require_numbers noise_split [list $fit_from_hz $fit_to_hz]
    set count [llength $frequencies]
    if {[llength $input_v2] != $count || [llength $output_v2] != $count || $count < 10} {
        error "noise_split: [llength $frequencies] frequencies, [llength $input_v2] input and [llength $output_v2] output densities"
    }
    if {$fit_from_hz <= 0 || $fit_to_hz < 100 * $fit_from_hz} {
        error "noise_split: the fit from $fit_from_hz to $fit_to_hz Hz spans less than two decades"
    }
    set previous 0.0
    foreach f $frequencies in $input_v2 out $output_v2 {
        if {$f <= $previous || $in <= 0 || $out < 0} {
            error "noise_split: frequencies must rise and densities be positive, not $f Hz, $in and $out"
        }
        set previous $f
    }

    # each row divided by its density, so every point weighs alike
    set columns(white) {}
    set columns(flicker) {}
    set columns(current) {}
    set ones {}
    foreach f $frequencies in $input_v2 {
        if {$f >= $fit_from_hz && $f <= $fit_to_hz} {
            lappend columns(white) [expr {1.0 / $in}]
            lappend columns(flicker) [expr {1.0 / ($f * $in)}]
            lappend columns(current) [expr {1.0 / ($f * $f * $in)}]
            lappend ones 1.0
        }
    }
    if {[llength $ones] < 10} {
        error "noise_split: fewer than ten points between $fit_from_hz and $fit_to_hz Hz"
    }
    set parts {white flicker current}
    while 1 {
        set fitted [dict create flicker 0.0 current 0.0]
        set used {}
        foreach part $parts {
            lappend used $columns($part)
        }
        foreach part $parts value [lindex [least_squares $used $ones] 0] {
            dict set fitted $part $value
        }
        if {[dict get $fitted flicker] < 0} {
            set parts [lsearch -inline -all -not -exact $parts flicker]
        } elseif {[dict get $fitted current] < 0} {
            set parts [lsearch -inline -all -not -exact $parts current]
        } else {
            break
        }
    }
    set white [dict get $fitted white]
    if {$white <= 0} {
        error "noise_split: the white level fits as $white V^2/Hz"
    }

    # white part of the output
    set variance 0.0
    for {set i 0} {$i < $count} {incr i} {
        set f [lindex $frequencies $i]
        set part [expr {[lindex $output_v2 $i] * min(1.0, $white / [lindex $input_v2 $i])}]
        if {$i > 0} {
            set variance [expr {$variance + 0.5 * ($part + $last_part) * ($f - $last_f)}]
        }
        set last_f $f
        set last_part $part
    }
    return [list [dict get $fitted flicker] [dict get $fitted current] $white $variance]
}

# Variance (V^2) at a stage's input that a noise current into its summing
# nodes adds in one cycle. Referred to the amplifier's input, the current is
# current/f^2 = S_i/(2 pi f C_sum)^2, with C_sum all the capacitance on the
# summing node; one cycle integrates a charge of variance S_i*T/2, which the
# sampling capacitance refers to the input: 2 pi^2 current T (C_sum/C_s)^2.
proc summing_current_variance {current period sum_f sampling_f} {
    require_numbers summing_current_variance [list $current $period $sum_f $sampling_f]
    if {$current < 0 || $period <= 0 || $sampling_f <= 0 || $sum_f < $sampling_f} {
        error "summing_current_variance: current $current, period $period, C_sum $sum_f, C_s $sampling_f"
    }
    set pi [expr {acos(-1)}]
    return [expr {2 * $pi * $pi * $current * $period * pow($sum_f / $sampling_f, 2)}]
}

# Read the table that wrdata wrote of every vector of a noise sweep, with each
# device's output density, and return the frequencies and, at each, the part
# of the output power that comes from devices whose vector name holds one of
# the patterns, each of which must name a device. A device's total is the
# vector whose name no other vector extends; the generators inside it extend
# its name with '_' or a space. Names may hold spaces, so the header is split
# before each vector name. The totals must add up to onoise_spectrum within 1 %.
proc noise_device_fractions {path patterns} {
    if {![file readable $path]} {
        error "no noise table at $path"
    }
    set channel [open $path]
    set header [string trim [gets $channel]]
    set names [regexp -all -inline {(?:onoise_|inoise_|frequency)(?:(?! +(?:onoise_|inoise_|frequency)).)*} $header]
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            lappend rows $line
        }
    }
    close $channel
    set output [lsearch -exact $names onoise_spectrum]
    if {$output < 0 || [lindex $names 0] ne "frequency" || [llength $rows] < 2} {
        error "$path holds no frequency, output density or rows"
    }
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set totals {}
    set group {}
    set used [dict create]
    set index 0
    foreach name $names {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            set part 0
            for {set end [expr {[string length $name] - 1}]} {$end > 7} {incr end -1} {
                if {[string index $name $end] in {_ " "} && [dict exists $known [string range $name 0 $end-1]]} {
                    set part 1
                    break
                }
            }
            if {!$part} {
                lappend totals $index
                set matched 0
                foreach pattern $patterns {
                    if {[string first $pattern $name] >= 0} {
                        dict set used $pattern 1
                        set matched 1
                    }
                }
                if {$matched} {
                    lappend group $index
                }
            }
        }
        incr index
    }
    foreach pattern $patterns {
        if {![dict exists $used $pattern]} {
            error "$path holds no device that matches $pattern"
        }
    }
    set frequencies {}
    set fractions {}
    foreach row $rows {
        if {[llength $row] != [llength $names]} {
            error "$path has a row of [llength $row] values for [llength $names] names"
        }
        require_numbers "noise table $path" $row
        set sum 0.0
        foreach column $totals {
            set sum [expr {$sum + [lindex $row $column] ** 2}]
        }
        set part 0.0
        foreach column $group {
            set part [expr {$part + [lindex $row $column] ** 2}]
        }
        set total [expr {[lindex $row $output] ** 2}]
        if {$total <= 0 || abs($sum / $total - 1.0) > 0.01} {
            error "the devices of $path add up to $sum V^2/Hz where the output reads $total at [lindex $row 0] Hz"
        }
        lappend frequencies [lindex $row 0]
        lappend fractions [expr {$part / $total}]
    }
    return [list $frequencies $fractions]
}

# Part of the white output variance of noise_split that comes from a group of
# devices, with the group's fraction of the output power at each frequency.
proc white_share {frequencies input_v2 output_v2 white fractions} {
    foreach list [list $frequencies $input_v2 $output_v2 $fractions] {
        require_numbers white_share $list
    }
    set count [llength $frequencies]
    if {[llength $input_v2] != $count || [llength $output_v2] != $count || [llength $fractions] != $count || $count < 2} {
        error "white_share: $count frequencies, [llength $input_v2] input, [llength $output_v2] output densities and [llength $fractions] fractions"
    }
    set total 0.0
    set group 0.0
    for {set i 0} {$i < $count} {incr i} {
        set fraction [lindex $fractions $i]
        if {$fraction < 0 || $fraction > 1} {
            error "white_share: fraction $fraction at [lindex $frequencies $i] Hz"
        }
        set part [expr {[lindex $output_v2 $i] * min(1.0, $white / [lindex $input_v2 $i])}]
        if {$i > 0} {
            set width [expr {[lindex $frequencies $i] - [lindex $frequencies $i-1]}]
            set total [expr {$total + 0.5 * ($part + $last_part) * $width}]
            set group [expr {$group + 0.5 * ($part * $fraction + $last_part * $last_fraction) * $width}]
        }
        set last_part $part
        set last_fraction $fraction
    }
    if {$total <= 0} {
        error "white_share: no white output"
    }
    return [expr {$group / $total}]
}

# Fit the first integrator's steps from U1 read late in each phase 1 (held)
# and late in the phase 2 that follows (moved), for inputs x in FS units and
# decisions y of +1 or -1. A wire from each bottom plate of Cs1 to its summing
# node moves U1 by coupling*(change of the bottom plate) in both phases, so the
# jumps from each phase 2 to the next phase 1 are fitted first as
# coupling*FS*(x[i+1] - y[i]) with an offset and a leak in proportion to U1.
# That part is taken off the phase-2 steps, which are fitted as
# g*(x - ref_gain*y + k2*v^2 + k3*v^3) with v = x - y, an offset and a leak.
# Return a dict of k2, k3, ref_gain, coupling, the input gain error against
# a*FS in percent and the largest residual of the jumps in ppm of a*FS.
proc transfer_fit {inputs decisions held moved full_scale coefficient} {
    foreach list [list $inputs $decisions $held $moved] {
        require_numbers transfer_fit $list
    }
    require_numbers transfer_fit [list $full_scale $coefficient]
    set count [llength $inputs]
    if {[llength $decisions] != $count || [llength $held] != $count || [llength $moved] != $count} {
        error "transfer_fit: $count inputs, [llength $decisions] decisions, [llength $held] held and [llength $moved] moved reads"
    }
    if {$count < 6} {
        error "transfer_fit: need six or more steps for six unknowns, got $count"
    }
    foreach y $decisions {
        if {$y != 1 && $y != -1} {
            error "transfer_fit: decision '$y' is neither 1 nor -1"
        }
    }
    if {$full_scale <= 0 || $coefficient <= 0} {
        error "transfer_fit: full scale and coefficient must be positive"
    }
    set levels {}
    foreach x $inputs y $decisions {
        lappend levels [format %.3f [expr {$x - $y}]]
    }
    if {[llength [lsort -unique -real $levels]] < 5} {
        error "transfer_fit: need five or more distinct levels of x - y"
    }
    set unit [expr {$coefficient * $full_scale}]

    # jumps into each phase 1
    set ones {}
    set changes {}
    set outputs {}
    set jumps {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lappend ones 1.0
        lappend changes [expr {$full_scale * ([lindex $inputs $i+1] - [lindex $decisions $i])}]
        lappend outputs [lindex $moved $i]
        lappend jumps [expr {[lindex $held $i+1] - [lindex $moved $i]}]
    }
    lassign [least_squares [list $ones $changes $outputs] $jumps] solution residuals
    set coupling [lindex $solution 1]
    set worst 0.0
    foreach residual $residuals {
        set worst [expr {max($worst, abs($residual))}]
    }

    # phase-2 steps without the coupling
    set ones {}
    set columns(x) {}
    set columns(y) {}
    set columns(square) {}
    set columns(cube) {}
    set steps {}
    foreach x $inputs y $decisions before $held after $moved {
        set v [expr {$x - $y}]
        lappend ones 1.0
        lappend columns(x) $x
        lappend columns(y) [expr {-$y}]
        lappend columns(square) [expr {$v * $v}]
        lappend columns(cube) [expr {$v * $v * $v}]
        lappend steps [expr {$after - $before - $coupling * $full_scale * ($y - $x)}]
    }
    lassign [least_squares [list $ones $columns(x) $columns(y) $columns(square) $columns(cube) $held] $steps] solution
    lassign $solution offset input_gain reference_gain square cube leak
    if {$input_gain <= 0 || $reference_gain <= 0} {
        error "transfer_fit: the output does not rise with the input and fall with the decision"
    }
    return [dict create k2 [expr {$square / $input_gain}] k3 [expr {$cube / $input_gain}] \
        ref_gain [expr {$reference_gain / $input_gain}] coupling $coupling \
        gain_error_pct [expr {100.0 * ($input_gain / $unit - 1.0)}] \
        jump_residual_ppm [expr {1e6 * $worst / $unit}]]
}

# Names and order of the model's parameters.
proc model_parameter_names {} {
    return {fs_v a c ca d
        ota1_gain_db ota1_gain_swing_db ota1_swing_v
        ota2_gain_db ota2_gain_swing_db ota2_swing_v
        settle1_tau_ns settle1_slew_v_per_ns settle2_tau_ns settle2_slew_v_per_ns
        phase_ns ref_delay_ns nonlin1_k2 nonlin1_k3 ref_gain1 coupling1 cs1_f cs2_f temp_c
        white1_v2 switch1_v2 current1_v2 white2_v2 switch2_v2 current2_v2
        flicker1_v2 flicker2_v2 comp1_offset_v comp2_offset_v}
}

# Check a parameter set: every name once, each a number, no other name.
proc model_parameters_check {parameters} {
    if {[catch {dict size $parameters}]} {
        error "the parameters are not a list of names and values"
    }
    set names [model_parameter_names]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "parameter $name is missing"
        }
        if {![string is double -strict [dict get $parameters $name]]} {
            error "parameter $name is '[dict get $parameters $name]', not a number"
        }
    }
    dict for {name value} $parameters {
        if {$name ni $names} {
            error "unknown parameter $name"
        }
    }
    return [dict size $parameters]
}

# Move the gates of an amplifier's input devices on one summing node to a new
# net, so that a series source there refers noise to the amplifier's input.
proc netlist_sense_inputs {elements amplifier summing gate} {
    netlist_require_nets $elements [list $summing ${amplifier}_tail]
    netlist_require_new $elements [list $gate] {}
    set moved 0
    foreach device [netlist_mos $elements] {
        lassign $device index type drain device_gate source bulk
        if {$device_gate eq $summing && "${amplifier}_tail" in [list $drain $source]} {
            lset elements $index 2 $gate
            incr moved
        }
    }
    if {$moved == 0} {
        error "cannot find the input devices on $summing"
    }
    return $elements
}

# Read a table that wrdata wrote with wr_vecnames, checking its column names.
proc named_table {path names} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set lines [split [string trim [read_text $path]] \n]
    set header [string tolower [join [lindex $lines 0]]]
    if {$header ne [string tolower $names]} {
        error "table $path has columns '$header', not '$names'"
    }
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "table $path has a row of [llength $line] values: '$line'"
        }
        require_numbers "table $path" $line
        for {set i 0} {$i < [llength $names]} {incr i} {
            lset columns $i [concat [lindex $columns $i] [list [lindex $line $i]]]
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "table $path holds fewer than two rows"
    }
    return $columns
}

# Pick the figures that a run printed as "result NAME VALUE".
proc result_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^result (\w+) (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "result $name reads '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# clock period in s, and the largest differential output swing of each stage in V
set block_period 390.625e-9
set block_swing(1) 0.30
set block_swing(2) 0.32

# Write the probed integrators and the deck that holds both in phase 2: the
# operating point with every capacitor and tail device, loop gain, noise and
# gain at the swing. Return the deck, the capacitor groups, the tail devices and
# the amplifiers' devices.
proc network_deck {header netlist folder root} {
    set library [netlist_parse [read_text $netlist]]
    set library [netlist_merge $library [netlist_parse [read_text [file join $root spice integ2.spice]]]]
    set groups(integ1) [dict create cs1p {topp botp} cs1n {topn botn} ci1p {sump outp} ci1n {sumn outn}]
    set groups(integ2) [dict create cs2p {topp botp} cs2n {topn botn} ca2p {topp bap} ca2n {topn ban} \
        cd2p {topp bdp} cd2n {topn bdn} ci2p {sump outp} ci2n {sumn outn}]

    set replacements {}
    set found {}
    set tails {}
    set amplifiers {}
    foreach stage {1 2} refresh {300e-15 100e-15} {
        set integ integ$stage
        set flat [netlist_flatten $library $integ]
        dict set found $integ [capacitor_groups $flat $groups($integ)]
        dict set tails $integ [tail_devices $flat xota]
        dict set amplifiers $integ [amplifier_devices $flat xota]
        set flat [netlist_break_outputs $flat xota]
        set flat [netlist_sense_inputs $flat xota sump sump_g]

        # Hold the CMFB node at the refresh capacitors' average as
        # benches/stab.tcl does. Each summing node sees 1 Gohm to an offset
        # source at VCMI and 10 Gohm from its output, so the amplifier's own
        # offset moves the output by only eleven times itself.
        set ohms [format %.4g [expr {$::block_period / (2 * $refresh)}]]
        set lines [string map [list @S@ $stage @OHMS@ $ohms] {vprobe_p outp outp_x dc 0 ac 0
vprobe_n outn outn_x dc 0 ac 0 180
iprobe_p 0 outp_x dc 0 ac 0
iprobe_n 0 outn_x dc 0 ac 0 180
vsense sump_g sump dc 0 ac 0
vdc_offp offp vcmi dc 0
vdc_offn vcmi offn dc 0
rdc_sp sump offp 1e9
rdc_sn sumn offn 1e9
rdc_fp sump outp 1e10
rdc_fn sumn outn 1e10
bdc_shift cm_shift 0 v=(v(outp) + v(outn))/2 + v(vbn) - v(vcmo)
rdc_cm cm_shift xota_cmfb @OHMS@}]
        set names {}
        foreach line [split $lines \n] {
            lappend names [lindex $line 0]
        }
        netlist_require_new $flat {cm_shift offp offn} $names
        netlist_require_nets $flat {sump sumn vcmi outp outn vbn vcmo xota_cmfb}
        dict set replacements $integ [list $flat [split $lines \n]]
    }
    write_text [file join $folder model_cells.spice] [netlist_write $library $replacements]

    # every capacitor of every group and every tail device, one print a line
    set prints {}
    foreach integ {integ1 integ2} {
        foreach device [dict get $tails $integ] {
            lassign $device element model
            lappend prints "print @n.x$integ.$element.n$model\[ids\]"
        }
    }
    foreach integ {integ1 integ2} {
        dict for {name group} [dict get $found $integ] {
            foreach element [concat [dict get $group units] [dict get $group wires]] {
                lappend prints "print [capacitor_vector x$integ $element]"
            }
        }
    }

    # Inject current at both outputs at once, because in phase 2 no switch
    # joins U1 to the second integrator. The current ratio alone stands for
    # the loop gain, since each output's impedance far exceeds its load's near
    # crossover.
    set injection {}
    foreach stage {1 2} output {u1 u2} {
        append injection [string map [list @S@ $stage @U@ $output] {
let vy@S@ = v(@U@p) - v(@U@n)
let t@S@ = 2/(i(v.xinteg@S@.vprobe_n) - i(v.xinteg@S@.vprobe_p)) - 1
let loop@S@_db = db(t@S@)
let loop@S@_deg = 180/pi*cph(t@S@)
let load@S@ = imag((i(v.xinteg@S@.vprobe_n) - i(v.xinteg@S@.vprobe_p))/vy@S@)/(2*pi*frequency)
meas ac load@S@_f find load@S@ at=1e6
echo "result load@S@_f $&load@S@_f"}]
    }

    # Each output moves by about -20 times its offset source, from where the
    # amplifier's offset put it. Up to three corrections follow while an
    # operating point misses the swing by more than 1 mV, because at fast
    # seed 7 one correction left stage 1 at 0.2978 V for 0.30 V.
    set swings {}
    foreach {name sign} {pos 1 neg -1} {
        set lines {}
        foreach stage {1 2} output {u1 u2} {
            set target [expr {$sign * $::block_swing($stage)}]
            append lines [string map [list @S@ $stage @U@ $output @T@ $target] {
let drive@S@ = ($start@S@ - (@T@))/20
set drive@S@ = "$&drive@S@"
alter v.xinteg@S@.vdc_offp dc=$drive@S@
alter v.xinteg@S@.vdc_offn dc=$drive@S@}]
        }
        append lines "\nop\nrepeat 3"
        foreach stage {1 2} output {u1 u2} {
            set target [expr {$sign * $::block_swing($stage)}]
            append lines [string map [list @S@ $stage @U@ $output @T@ $target] {
let reached@S@ = v(@U@p) - v(@U@n)
set missed@S@ = 0
if abs(reached@S@ - (@T@)) > 1e-3
  let drive@S@ = $drive@S@ + (reached@S@ - (@T@))/20
  set drive@S@ = "$&drive@S@"
  alter v.xinteg@S@.vdc_offp dc=$drive@S@
  alter v.xinteg@S@.vdc_offn dc=$drive@S@
  set missed@S@ = 1
end}]
        }
        append lines {
if $missed1 + $missed2 eq 0
  break
end
op
end}
        foreach stage {1 2} output {u1 u2} {
            append lines [string map [list @S@ $stage @U@ $output @NAME@ $name] {
let reached@S@ = v(@U@p) - v(@U@n)
echo "result swing@S@_@NAME@_v $&reached@S@"}]
        }
        append lines {
alter v.xinteg1.vprobe_p acmag=1
alter v.xinteg1.vprobe_n acmag=1
alter v.xinteg2.vprobe_p acmag=1
alter v.xinteg2.vprobe_n acmag=1
ac lin 1 10 10}
        foreach stage {1 2} output {u1 u2} {
            append lines [string map [list @S@ $stage @U@ $output @NAME@ $name] {
let g@S@ = db((v(xinteg@S@.outp_x) - v(xinteg@S@.outn_x))/(v(xinteg@S@.sumn) - v(xinteg@S@.sump)))
echo "result ota@S@_gain_@NAME@_db $&g@S@"}]
        }
        append lines {
alter v.xinteg1.vprobe_p acmag=0
alter v.xinteg1.vprobe_n acmag=0
alter v.xinteg2.vprobe_p acmag=0
alter v.xinteg2.vprobe_n acmag=0}
        append swings $lines \n
    }

    set deck [file join $folder model_network.sp]
    write_deck $deck [string map [list @HEADER@ $header @ROOT@ $root @PRINTS@ [join $prints \n] \
        @INJECTION@ $injection @SWINGS@ $swings] {* Elvos integrators held in phase 2 for the model
.include @HEADER@
.include model_cells.spice
.include @ROOT@/benches/supplies.sp
* A 1 Tohm shunt on every node lets Newton converge at slow with an output at
* its swing, as in benches/stab.tcl. A gmin of 1e-10 S lets most operating
* points converge by gmin stepping: with the default 1e-12 S, one typical and
* three slow samples of 21 fell back to a transient run that left an output
* short of its swing or past it (0.12 V or -0.41 V for 0.30 V), and 1e-11 S
* still left two of 16 slow samples so. With 1e-10 S those samples converged,
* and read the gains of a converged run with a smaller gmin within 0.03 dB
* and its noise within 1e-5; five of 60 samples still fell back, and
* run_deck runs such a deck again with other gmin step factors.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-10

* phase 2 held
vp1 p1 0 0
vp1e p1e 0 0
vp1b p1b 0 {vdd}
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2e p2e 0 {vdd}
vp2b p2b 0 0
vp2eb p2eb 0 0

* decisions held, reset off, trim 0, inputs at common mode
vy1src y1src 0 {vdd}
ry1 y1src y1 100
vy1bsrc y1bsrc 0 0
ry1b y1bsrc y1b 100
vy2src y2src 0 {vdd}
ry2 y2src q2 100
vy2bsrc y2bsrc 0 0
ry2b y2bsrc q2b 100
vrst rst 0 0
rtrim trim 0 1k
vinpsrc inpsrc 0 {vcm}
rinp inpsrc vinp 100
vinnsrc innsrc 0 {vcm}
rinn innsrc vinn 100

* both integrators with their comparators
xbias ibias vbp vcp vcn vbn vdd 0 bias
xinteg1 vinp vinn vrefp vrefn u1p u1n y1 y1b trim trim trim trim trim trim rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ1
xcomp1 u1p u1n p1 c1 c1b vdd 0 comparator
xinteg2 u1p u1n vrefp vrefn u2p u2n y1 y1b q2 q2b rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ2
xcomp2 u2p u2n p1 c2 c2b vdd 0 comparator

.control
set wr_singlescale
set wr_vecnames
rusage cputime

* Sources and resistors are altered in place, and values that later
* analyses need are kept in variables, because each analysis opens a plot of
* its own.
* reference at the pins, outputs near balance, every capacitor
op
let fs_pins = v(vrefp) - v(vrefn)
echo "result fs_v $&fs_pins"
let start1 = v(u1p) - v(u1n)
let start2 = v(u2p) - v(u2n)
set start1 = "$&start1"
set start2 = "$&start2"
echo "result balance1_v $&start1"
echo "result balance2_v $&start2"
@PRINTS@
echo "cpu op"
rusage cputime

* amplifier gain at 10 Hz, with the voltage injected between amplifier and load
alter v.xinteg1.vprobe_p acmag=1
alter v.xinteg1.vprobe_n acmag=1
alter v.xinteg2.vprobe_p acmag=1
alter v.xinteg2.vprobe_n acmag=1
ac lin 1 10 10
let g1 = db((v(xinteg1.outp_x) - v(xinteg1.outn_x))/(v(xinteg1.sumn) - v(xinteg1.sump)))
let g2 = db((v(xinteg2.outp_x) - v(xinteg2.outn_x))/(v(xinteg2.sumn) - v(xinteg2.sump)))
echo "result ota1_gain_db $&g1"
echo "result ota2_gain_db $&g2"
alter v.xinteg1.vprobe_p acmag=0
alter v.xinteg1.vprobe_n acmag=0
alter v.xinteg2.vprobe_p acmag=0
alter v.xinteg2.vprobe_n acmag=0

* loop gain and output load
alter i.xinteg1.iprobe_p acmag=1
alter i.xinteg1.iprobe_n acmag=1
alter i.xinteg2.iprobe_p acmag=1
alter i.xinteg2.iprobe_n acmag=1
ac dec 10 10 1g
@INJECTION@
wrdata model_loop.txt loop1_db loop1_deg loop2_db loop2_deg
echo "cpu ac"
rusage cputime

* noise of each loop, referred to its input pair, and each device's part of it
alter i.xinteg1.iprobe_p acmag=0
alter i.xinteg1.iprobe_n acmag=0
alter i.xinteg2.iprobe_p acmag=0
alter i.xinteg2.iprobe_n acmag=0
alter v.xinteg1.vsense acmag=1
noise v(u1p,u1n) v.xinteg1.vsense dec 10 1 1g 1
setplot previous
wrdata model_noise1.txt inoise_spectrum onoise_spectrum
wrdata model_noise1_devices.txt all
alter v.xinteg1.vsense acmag=0
alter v.xinteg2.vsense acmag=1
noise v(u2p,u2n) v.xinteg2.vsense dec 10 1 1g 1
setplot previous
wrdata model_noise2.txt inoise_spectrum onoise_spectrum
wrdata model_noise2_devices.txt all
alter v.xinteg2.vsense acmag=0
echo "cpu noise"
rusage cputime

* amplifier gain at both ends of the swing
@SWINGS@
echo "cpu swing"
rusage cputime

.endc
.end
}]
    return [list $deck $found $tails $amplifiers]
}

# Write the deck that runs the clock generator into the first integrator for
# the length of its phases and the delay from the rise of p2 to each
# reference switch turning on, and checks first that the ladder's poly
# resistors make noise in .noise. Y1 is low in the first phase 2 and high in
# the second, so every reference gate turns on once.
# Each phase also carries the top level's wire estimate and the gates of the
# second integrator and both comparators.
# An extracted integ1 carries its ladder flattened, so the ladder alone then
# comes from its schematic.
proc clock_deck {header netlist folder root} {
    set deck [file join $folder model_clock.sp]
    set ladder ""
    if {![regexp -line -nocase {^\.subckt\s+ladder\s} [read_text $netlist]]} {
        set ladder ".include $root/spice/ladder.spice"
    }
    write_deck $deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @LADDER@ $ladder] {* Elvos clock phases and reference delay
.include @HEADER@
.include @NETLIST@
@LADDER@
.include @ROOT@/benches/supplies.sp
.param period=390.625n clock_delay=0
.option method=gear reltol=1e-4 abstol=1e-11

* clock, high in phase 1 from the start of each period
.include @ROOT@/benches/clock.sp
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xwp1 p1 0 cparasitic c=140f
xwp1b p1b 0 cparasitic c=95f
xwp1e p1e 0 cparasitic c=70f
xwp1eb p1eb 0 cparasitic c=20f
xwp2 p2 0 cparasitic c=80f
xwp2b p2b 0 cparasitic c=90f
xwp2e p2e 0 cparasitic c=70f
xwp2eb p2eb 0 cparasitic c=10f

* First integrator at common mode, decision changed early in the second phase 1.
* Reset holds the outputs through the operating point, which starts in phase 2.
xbias ibias vbp vcp vcn vbn vdd 0 bias
vinpsrc inpsrc 0 {vcm}
rinp inpsrc vinp 100
vinnsrc innsrc 0 {vcm}
rinn innsrc vinn 100
vy1src y1src 0 pwl(0 0 {period+30n} 0 {period+31n} {vdd})
ry1 y1src y1 100
vy1bsrc y1bsrc 0 pwl(0 {vdd} {period+30n} {vdd} {period+31n} 0)
ry1b y1bsrc y1b 100
vrstsrc rstsrc 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rrst rstsrc rst 100
rtrim trim 0 1k
xinteg1 vinp vinn vrefp vrefn u1p u1n y1 y1b trim trim trim trim trim trim rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ1
xloadp u1p 0 cparasitic c=450f
xloadn u1n 0 cparasitic c=450f

* ladder alone, for the poly-resistor check
vladder_p ladder_p 0 {vrefp}
rladder_p ladder_p lvrefp 10
vladder_n ladder_n 0 dc {vrefn} ac 1
rladder_n ladder_n lvrefn 10
xladder lvrefp lvrefn lvcmo lvcmi lvt5 lvt7 0 ladder
.csparam half={vdd/2}
.csparam pmos_on={0.9*vdd}
.csparam nmos_on={0.1*vdd}
.csparam second={period}
.csparam tstop={1.5*period+60n}

.control
noise v(lvcmo) vladder_n dec 1 1k 10k
setplot previous
let ladder = onoise_spectrum[0]
echo "result ladder_noise_v $&ladder"
echo "cpu ladder"
rusage cputime
save v(p2) v(p2e) v(p1) v(xinteg1.dpp) v(xinteg1.dpn) v(xinteg1.dnp) v(xinteg1.dnn)
tran 1n $&tstop 0 2n

* phase length and gap
meas tran p2_rise when v(p2)=half rise=1 from=0
meas tran p2e_fall when v(p2e)=half fall=1 from=$&p2_rise
meas tran p2_fall when v(p2)=half fall=1 from=$&p2_rise
meas tran p1_rise when v(p1)=half rise=1 from=$&p2_rise
let phase_s = p2e_fall - p2_rise
let gap_s = p1_rise - p2_fall
echo "result phase_s $&phase_s"
echo "result gap_s $&gap_s"

* reference gates: a PMOS gate is on below 0.9 VDD, an NMOS gate above 0.1 VDD
meas tran p2_next when v(p2)=half rise=1 from=$&second
meas tran dpn_on when v(xinteg1.dpn)=pmos_on fall=1 from=$&p2_rise
meas tran dnp_on when v(xinteg1.dnp)=nmos_on rise=1 from=$&p2_rise
meas tran dpp_on when v(xinteg1.dpp)=pmos_on fall=1 from=$&p2_next
meas tran dnn_on when v(xinteg1.dnn)=nmos_on rise=1 from=$&p2_next
let dpn_s = dpn_on - p2_rise
let dnp_s = dnp_on - p2_rise
let dpp_s = dpp_on - p2_next
let dnn_s = dnn_on - p2_next
echo "result dpp_delay_s $&dpp_s"
echo "result dnn_delay_s $&dnn_s"
echo "result dpn_delay_s $&dpn_s"
echo "result dnp_delay_s $&dnp_s"
let reached = time[length(time)-1]
echo "result reached_s $&reached"
echo "cpu tran"
rusage cputime
.endc
.end
}]
    return $deck
}

# Delay in ns from the rise of p2 to the last reference switch turning on, from
# each gate's delay in s. A delay outside the phase means a gate that never
# turned on in it.
proc reference_delay {delays phase_s} {
    require_numbers reference_delay $delays
    require_numbers reference_delay [list $phase_s]
    if {[llength $delays] != 4} {
        error "reference_delay: [llength $delays] gate delays, not four"
    }
    foreach delay $delays {
        if {$delay <= 0 || $delay >= $phase_s} {
            error "reference_delay: a gate turns on [expr {1e9 * $delay}] ns into a phase of [expr {1e9 * $phase_s}] ns"
        }
    }
    return [expr {1e9 * [tcl::mathfunc::max {*}$delays]}]
}

# Largest comparator threshold that the bisection can find, in V, and its trials.
set comparator_range 0.064
set comparator_trials 9

# Write the deck that finds each comparator's threshold by bisection: a trial
# sets the differential input, runs two clock periods from the operating point
# and reads the decision after the latch edge. Nine trials over +-64 mV end
# within 0.25 mV. The two comparators get the header's seed in a deck of their
# own, so their draws come from the sample's distribution but are not those of
# the macro's instances. Each input comes through 2 kohm into 1 pF, about the
# integrator output that drives it, and each output carries the macro's load
# on Y1 (wire estimate and the gates of both integrators' DAC gating).
proc comparator_deck {header netlist folder root} {
    global comparator_range comparator_trials
    set deck [file join $folder model_comparator.sp]
    write_deck $deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @RANGE@ $comparator_range @TRIALS@ $comparator_trials] {* Elvos comparator thresholds
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/supplies.sp
.param period=390.625n
.option method=gear reltol=1e-4 abstol=1e-11 cshunt=1e-15
.csparam cm={vcm}
.csparam half={vdd/2}
.csparam tread={1.5*period}

* latch clock, as p1: high from 1.2 periods, through 50 ohm with 1 ns edges,
* into an estimated 200 fF of gates and wire
vlatch latchsrc 0 pulse(0 {vdd} {1.2*period} 1n 1n {period} {2*period})
rlatch latchsrc latch 50
clatch latch 0 200f

* inputs at VCMO through the integrators' output impedance
vp1 p1src 0 {vcm}
rp1 p1src u1p 2k
cu1p u1p 0 1p
vn1 n1src 0 {vcm}
rn1 n1src u1n 2k
cu1n u1n 0 1p
vp2 p2src 0 {vcm}
rp2 p2src u2p 2k
cu2p u2p 0 1p
vn2 n2src 0 {vcm}
rn2 n2src u2n 2k
cu2n u2n 0 1p

xcomp1 u1p u1n latch q1 q1b vdd 0 comparator
xcomp2 u2p u2n latch q2 q2b vdd 0 comparator

* outputs loaded as Y1 and Y2 are in the macro
.subckt decision_load q qb vdd
xwq q 0 cparasitic c=23f
xwqb qb 0 cparasitic c=15f
xgqp vdd q vdd vdd sg13_lv_pmos w=4.6u l=0.13u ad=1.56p as=1.56p pd=9.88u ps=9.88u
xgqn 0 q 0 0 sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u
xgqbp vdd qb vdd vdd sg13_lv_pmos w=4.6u l=0.13u ad=1.56p as=1.56p pd=9.88u ps=9.88u
xgqbn 0 qb 0 0 sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u
.ends decision_load
xload1 q1 q1b vdd decision_load
xload2 q2 q2b vdd decision_load

.control
* the first rusage prints nothing and starts the count
rusage cputime
echo "cpu comparator"
set lo1 = -@RANGE@
set hi1 = @RANGE@
set lo2 = -@RANGE@
set hi2 = @RANGE@
save v(q1) v(q2)
repeat @TRIALS@
let m1 = ($lo1 + $hi1) / 2
let m2 = ($lo2 + $hi2) / 2
let a1 = cm + m1 / 2
let b1 = cm - m1 / 2
let a2 = cm + m2 / 2
let b2 = cm - m2 / 2
alter vp1 = $&a1
alter vn1 = $&b1
alter vp2 = $&a2
alter vn2 = $&b2
set mid1 = "$&m1"
set mid2 = "$&m2"
tran 1n $&tread 0 5n
meas tran q1_read find v(q1) at=$&tread
meas tran q2_read find v(q2) at=$&tread
if q1_read > half
set hi1 = "$mid1"
else
set lo1 = "$mid1"
end
if q2_read > half
set hi2 = "$mid2"
else
set lo2 = "$mid2"
end
end
echo "result comp1_low_v $lo1"
echo "result comp1_high_v $hi1"
echo "result comp2_low_v $lo2"
echo "result comp2_high_v $hi2"
rusage cputime
.endc
.end
}]
    return $deck
}

# Offset of a comparator in the model's sense, added to its input, from the
# bracket [low, high] in which its threshold was found. A bracket at either end
# of the range means the threshold lies outside it.
proc comparator_offset {low high range} {
    require_numbers comparator_offset [list $low $high $range]
    if {$high <= $low} {
        error "comparator_offset: the bracket $low to $high V is empty"
    }
    if {$low <= -$range || $high >= $range} {
        error "comparator_offset: the threshold lies outside +-$range V (bracket $low to $high V)"
    }
    return [expr {-0.5 * ($low + $high)}]
}

# Steps of the transfer deck: input level x in FS units and decision y. The
# two gains need (1, 1) against (-1, -1), the square and the cube five levels
# of v = x - y, and the order keeps U1 within 0.2 V. Six steps solve the six
# unknowns of the phase-2 fit exactly, because each cycle costs 3 to 4 s of
# CPU.
set transfer_steps {{0 -1} {-1 1} {1 -1} {-0.5 1} {1 1} {-1 -1}}

# Cycles in reset before the first step, because the operating point leaves the
# common-mode feedback's capacitors away from their cycle.
set transfer_lead 2

# Write the deck that steps the first integrator once a cycle and reads U1 at
# the end of both phases. The phases come from bench pulses through 50 ohm
# with 1 ns edges, because the clock generator triples the CPU time of a
# cycle; its timing is measured in the clock deck instead. Each output carries
# 450 fF of the kit's capacitors for the second integrator's sampling
# capacitor and the comparator, which is its load in phase 1 and more than
# its load in phase 2.
proc transfer_deck {header netlist folder root} {
    global transfer_steps transfer_lead
    set period $::block_period

    # U1 late in phase 1 and late in phase 2, the input with the first
    set reads {}
    for {set index 0} {$index < [llength $transfer_steps]} {incr index} {
        set cycle [expr {$transfer_lead + $index}]
        foreach {name time} [list held [expr {$cycle * $period + 180e-9}] moved [expr {($cycle + 1) * $period - 16e-9}] \
            input [expr {$cycle * $period + 180e-9}]] {
            set signal [expr {$name eq "input" ? "vin" : "u1"}]
            lappend reads [format "meas tran %s%d find %s at=%.6g" $name $index $signal $time]
            lappend reads "echo \"result $name$index \$&$name$index\""
        }
    }
    set stop [format %.6g [expr {($transfer_lead + [llength $transfer_steps]) * $period - 10e-9}]]

    set deck [file join $folder model_transfer.sp]
    write_deck $deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @SOURCES@ [step_sources $transfer_steps $transfer_lead] @READS@ [join $reads \n] @STOP@ $stop] {* Elvos first-integrator charge transfer for the model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/supplies.sp
.param period=390.625n half={(vrefp-vrefn)/2}
.option method=gear reltol=1e-4 abstol=1e-11 cshunt=1e-15

* Phases 4 to 6 ns apart, as the clock generator makes them. Each period starts
* as p2e falls, so the operating point is taken in phase 2 with reset on.
vp2e p2esrc 0 pulse({vdd} 0 0 1n 1n 198n {period})
rp2e p2esrc p2e 50
vp2eb p2ebsrc 0 pulse(0 {vdd} 0 1n 1n 198n {period})
rp2eb p2ebsrc p2eb 50
vp2 p2src 0 pulse({vdd} 0 2.5n 1n 1n 195.5n {period})
rp2 p2src p2 50
vp2b p2bsrc 0 pulse(0 {vdd} 2.5n 1n 1n 195.5n {period})
rp2b p2bsrc p2b 50
vp1e p1esrc 0 pulse(0 {vdd} 6.5n 1n 1n 183n {period})
rp1e p1esrc p1e 50
vp1eb p1ebsrc 0 pulse({vdd} 0 6.5n 1n 1n 183n {period})
rp1eb p1ebsrc p1eb 50
vp1 p1src 0 pulse(0 {vdd} 6.5n 1n 1n 185.5n {period})
rp1 p1src p1 50
vp1b p1bsrc 0 pulse({vdd} 0 6.5n 1n 1n 185.5n {period})
rp1b p1bsrc p1b 50

* stepped input and decision, reset released in the phase 1 of the first step
@SOURCES@

* first integrator and its load
xbias ibias vbp vcp vcn vbn vdd 0 bias
xinteg1 vinp vinn vrefp vrefn u1p u1n y1 y1b trim trim trim trim trim trim rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ1
xloadp u1p 0 cparasitic c=450f
xloadn u1n 0 cparasitic c=450f

.control
rusage cputime
echo "cpu transfer"
save v(u1p) v(u1n) v(vrefp) v(vrefn) v(vinp) v(vinn)
tran 1n @STOP@ 0 20n
let u1 = v(u1p) - v(u1n)
let vref = v(vrefp) - v(vrefn)
let vin = v(vinp) - v(vinn)
meas tran vref_pins avg vref
echo "result vref_pins $&vref_pins"
@READS@
let reached = time[length(time)-1]
echo "result reached_s $&reached"
rusage cputime
.endc
.end
}]
    return $deck
}

# Write a deck whose results and printed values go to a file of their own,
# because the kit's model warnings on stderr can split lines of the log.
proc write_deck {deck text} {
    set results [file rootname [file tail $deck]]_results.txt
    set text [regsub -all -line {^((?:echo "result|print @).*)$} $text "\\1 >> $results"]
    file delete [file join [file dirname $deck] $results]
    write_text $deck $text
    return $deck
}

# Run a deck and return its results with the CPU time of each marked step.
# An operating point that fell back to a transient run is refused, because
# the held phases leave nodes with 10 ms time constants (10 Gohm on an
# integrating capacitor) that such a run cannot settle. The deck is then run
# again with gmin stepping's factor set to 3, 5 and 2 in turn, because on the
# model run of 60 samples five stopped so at a swing end with the default,
# and each of them converged with one of these factors; the log says which.
# Every converged operating point solves the same circuit, so nothing is
# loosened. A deck that falls back with all of them fails. A deck whose
# transient starts in reset, and which reads nothing before the reset and a
# cycle of its clock have set every node, takes the fallback as it is
# (operating_point any).
proc run_deck {deck {operating_point converged}} {
    set original [read_text $deck]
    set results "[file rootname $deck]_results.txt"
    set factors [expr {$operating_point eq "any" ? {{}} : {{} 3 5 2}}]
    foreach factor $factors {
        if {$factor ne ""} {
            puts "  [file tail $deck]: an operating point fell back to a transient run, rerun with '.option gminfactor=$factor'"
            write_text $deck [regsub {\n\.end\s*$} $original "\n.option gminfactor=$factor\n.end\n"]
            file delete $results
        }
        set log [ngspice_run $deck]
        if {[string first "Transient op started" $log] < 0} {
            break
        }
    }
    if {$operating_point ne "any" && [string first "Transient op started" $log] >= 0} {
        error "an operating point of $deck fell back to a transient run with every gmin factor"
    }
    if {[regexp -nocase {\mklu\M} $log]} {
        error "$deck ran with KLU, which breaks .noise"
    }
    set steps {}
    set step ""
    foreach line [split $log \n] {
        if {[regexp {^cpu (\w+)$} $line -> step]} {
            continue
        }
        # The kit's notes on stderr can split this line after its first digits,
        # so only the leading number is taken, which may then read low.
        if {$step ne "" && [regexp {elapsed time since last call \(seconds\) = ([0-9]+(?:\.[0-9]+)?)} $line -> seconds]} {
            lappend steps $step $seconds
            set step ""
        }
    }
    set results [read_text "[file rootname $deck]_results.txt"]
    return [list [result_figures $results] $steps $results]
}

# Print the CPU time of each step of a run.
proc print_cpu {name steps} {
    set total 0.0
    foreach {step seconds} $steps {
        puts [format "  %s: %s %.1f s CPU" $name $step $seconds]
        set total [expr {$total + $seconds}]
    }
    return $total
}

# Simulate the blocks at the header's corner and sample and return the model's
# parameters, printing each measurement on the way.
proc block_parameters {header netlist folder root temperature supply} {
    global block_swing

    # integrators held in phase 2
    lassign [network_deck $header $netlist $folder $root] deck groups tails amplifiers
    lassign [run_deck $deck] network steps log
    set cpu_network [print_cpu network $steps]
    set capacitors [capacitor_values $log]
    set sums [dict merge [capacitor_sums xinteg1 [dict get $groups integ1] $capacitors] \
        [capacitor_sums xinteg2 [dict get $groups integ2] $capacitors]]
    dict for {name value} $sums {
        puts [format "  %s: %.4f pF" $name [expr {1e12 * $value}]]
    }
    set parameters [stage_ratios $sums]
    dict set parameters fs_v [ngspice_figure $network fs_v]
    dict set parameters temp_c $temperature

    # gain at balance and at the worse end of each stage's swing
    foreach stage {1 2} {
        dict set parameters ota${stage}_gain_db [ngspice_figure $network ota${stage}_gain_db]
        foreach end {pos neg} sign {1 -1} {
            set reached [ngspice_figure $network swing${stage}_${end}_v]
            set target [expr {$sign * $block_swing($stage)}]
            if {abs($reached - $target) > 2e-3} {
                error "stage $stage reached $reached V, not its swing of $target V"
            }
            set gain($end) [ngspice_figure $network ota${stage}_gain_${end}_db]
            puts [format "  ota%d: %.2f dB at %+.4f V" $stage $gain($end) $reached]
        }
        set worse [expr {$gain(pos) <= $gain(neg) ? "pos" : "neg"}]
        dict set parameters ota${stage}_gain_swing_db $gain($worse)
        dict set parameters ota${stage}_swing_v [expr {abs([ngspice_figure $network swing${stage}_${worse}_v])}]
        puts [format "  ota%d: balance measured at %+.4f V" $stage [ngspice_figure $network balance${stage}_v]]
    }

    # Settling: tau from the phase-2 crossover, and slew from the tail current,
    # which a fully steered input pair delivers into the load of each output.
    lassign [named_table [file join $folder model_loop.txt] {frequency loop1_db loop1_deg loop2_db loop2_deg}] \
        frequencies loop1_db loop1_deg loop2_db loop2_deg
    foreach stage {1 2} {
        set crossover [loop_crossover $frequencies [set loop${stage}_db]]
        set load [ngspice_figure $network load${stage}_f]
        set tail [tail_current $log xinteg$stage [dict get $tails integ$stage]]
        dict set parameters settle${stage}_tau_ns [loop_time_constant $crossover]
        dict set parameters settle${stage}_slew_v_per_ns [slew_rate $tail $load]
        puts [format "  stage %d: crossover %.3f MHz, load %.3f pF each output, tail %.2f uA" \
            $stage [expr {1e-6 * $crossover}] [expr {1e12 * $load}] [expr {1e6 * $tail}]]
    }

    # Noise, an estimate from .noise of the circuit held in phase 2. The white
    # output variance is one sample a cycle. The charge that stays on Ci is
    # Ci times the output less the summing node, which is (1 - beta) of the
    # output, so the variance is scaled by (1 - beta)^2 and referred to the
    # stage's input through a (stage 1) or c (stage 2). Beta counts the drawn
    # capacitors only, which leaves the estimate slightly low. The noise
    # current into the summing nodes adds its one-cycle variance. The parts are
    # fitted from 1 kHz, above which the held phase's 1 Gohm network no longer
    # carries the summing nodes, to 3 MHz, below the loop's crossover.
    set sampling(1) [expr {[dict get $sums cs1p] + [dict get $sums cs1n]}]
    set sampling(2) [expr {[dict get $sums cs2p] + [dict get $sums cs2n]}]
    set inputs(1) $sampling(1)
    set inputs(2) [expr {$sampling(2) + [dict get $sums ca2p] + [dict get $sums ca2n] \
        + [dict get $sums cd2p] + [dict get $sums cd2n]}]
    set integrating(1) [expr {[dict get $sums ci1p] + [dict get $sums ci1n]}]
    set integrating(2) [expr {[dict get $sums ci2p] + [dict get $sums ci2n]}]
    foreach stage {1 2} coefficient {a c} {
        lassign [named_table [file join $folder model_noise$stage.txt] {frequency inoise_spectrum onoise_spectrum}] \
            frequencies input output
        set input_v2 {}
        set output_v2 {}
        foreach in $input out $output {
            lappend input_v2 [expr {$in * $in}]
            lappend output_v2 [expr {$out * $out}]
        }
        lassign [noise_split $frequencies $input_v2 $output_v2 1e3 3e6] flicker current white variance
        set ratio [dict get $parameters $coefficient]
        set sum_f [expr {$inputs($stage) + $integrating($stage)}]
        set share [expr {$inputs($stage) / $sum_f}]
        set held [expr {$variance * $share * $share / ($ratio * $ratio)}]
        set cycle [summing_current_variance $current $::block_period $sum_f $sampling($stage)]

        # The amplifier and its bias take their part of the white variance, and
        # the switches and the rest of the held network the remainder.
        set devices [file join $folder model_noise${stage}_devices.txt]
        set patterns [list .xbias.]
        foreach element [dict get $amplifiers integ$stage] {
            lappend patterns [string tolower .xinteg$stage.$element.]
        }
        lassign [noise_device_fractions $devices $patterns] device_frequencies fractions
        file delete $devices
        if {$device_frequencies ne $frequencies} {
            error "the device table of stage $stage holds other frequencies than its noise table"
        }
        set amplifier [white_share $frequencies $input_v2 $output_v2 $white $fractions]
        dict set parameters white${stage}_v2 [expr {$held * $amplifier}]
        dict set parameters switch${stage}_v2 [expr {$held * (1.0 - $amplifier)}]
        dict set parameters current${stage}_v2 $cycle
        dict set parameters flicker${stage}_v2 $flicker
        puts [format "  stage %d: 1 - beta = %.4f, ota%d and bias %.2f %% of the white variance" \
            $stage $share $stage [expr {100.0 * $amplifier}]]
        puts [format "  ota%d: white %.3g V/sqrt(Hz) at its input, output %.4g V rms a sample" \
            $stage [expr {sqrt($white)}] [expr {sqrt($variance)}]]
        puts [format "  stage %d: flicker %.3g V^2, summing-node current %.3g V^2 Hz at the amplifier's input, %.3g V^2 a cycle at the stage's input" \
            $stage $flicker $current $cycle]
    }

    # clock phases
    set started [clock milliseconds]
    set deck [clock_deck $header $netlist $folder $root]
    lassign [run_deck $deck any] clock steps log
    set cpu_clock [print_cpu clock $steps]
    set stop [expr {1.5 * $::block_period + 60e-9}]
    if {[ngspice_figure $clock reached_s] < 0.999 * $stop} {
        error "the clock run stopped at [ngspice_figure $clock reached_s] s"
    }

    # The ladder's noise at VCMO must be that of its two 40 kohm halves. A poly
    # resistor without noise would leave the noise estimates short.
    set kelvin [expr {$temperature + 273.15}]
    set expected [expr {sqrt(4 * 1.380649e-23 * $kelvin * 20e3)}]
    set ladder [ngspice_figure $clock ladder_noise_v]
    puts [format "  ladder noise at VCMO: %.3g V/sqrt(Hz), %.3g from 20 kohm" $ladder $expected]
    if {$ladder < 0.5 * $expected || $ladder > 2 * $expected} {
        error "the poly-resistor ladder gives $ladder V/sqrt(Hz) at 1 kHz where its resistance gives $expected"
    }

    dict set parameters phase_ns [expr {1e9 * [ngspice_figure $clock phase_s]}]

    # Stage 1 settles from the latest turn-on of a reference switch.
    set delays {}
    foreach gate {dpp dnn dpn dnp} {
        lappend delays [ngspice_figure $clock ${gate}_delay_s]
        puts [format "  %s: on %.2f ns after p2 rises" $gate [expr {1e9 * [lindex $delays end]}]]
    }
    dict set parameters ref_delay_ns [reference_delay $delays [ngspice_figure $clock phase_s]]

    # first-integrator charge transfer
    set deck [transfer_deck $header $netlist $folder $root]
    lassign [run_deck $deck any] transfer steps log
    set cpu_transfer [print_cpu transfer $steps]
    set stop [expr {($::transfer_lead + [llength $::transfer_steps]) * $::block_period - 10e-9}]
    if {[ngspice_figure $transfer reached_s] < 0.999 * $stop} {
        error "the transfer run stopped at [ngspice_figure $transfer reached_s] s"
    }
    set full_scale [ngspice_figure $transfer vref_pins]
    set step_inputs {}
    set decisions {}
    set held {}
    set moved {}
    set index 0
    foreach step $::transfer_steps {
        lappend step_inputs [expr {[ngspice_figure $transfer input$index] / $full_scale}]
        lappend decisions [lindex $step 1]
        lappend held [ngspice_figure $transfer held$index]
        lappend moved [ngspice_figure $transfer moved$index]
        incr index
    }
    set fit [transfer_fit $step_inputs $decisions $held $moved $full_scale [dict get $parameters a]]
    dict set parameters nonlin1_k2 [dict get $fit k2]
    dict set parameters nonlin1_k3 [dict get $fit k3]
    dict set parameters ref_gain1 [dict get $fit ref_gain]
    dict set parameters coupling1 [dict get $fit coupling]
    puts [format "  stage 1 transfer: input gain %+.4f %% from a*FS, jumps into phase 1 fitted within %.1f ppm of a*FS" \
        [dict get $fit gain_error_pct] [dict get $fit jump_residual_ppm]]


    # comparator thresholds
    set deck [comparator_deck $header $netlist $folder $root]
    lassign [run_deck $deck] comparator steps log
    set cpu_comparator [print_cpu comparator $steps]
    foreach stage {1 2} {
        set low [ngspice_figure $comparator comp${stage}_low_v]
        set high [ngspice_figure $comparator comp${stage}_high_v]
        dict set parameters comp${stage}_offset_v [comparator_offset $low $high $::comparator_range]
        puts [format "  comp%d: threshold between %+.5f and %+.5f V" $stage $low $high]
    }

    model_parameters_check $parameters
    puts [format "  blocks: network %.1f s, clock %.1f s, transfer %.1f s, comparators %.1f s of CPU" \
        $cpu_network $cpu_clock $cpu_transfer $cpu_comparator]
    return $parameters
}
