# Checks of the block figures for the model

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl blocks.tcl]

# Group a case's netlist cell by its net pairs and return each group's unit
# and wire counts, in the order of the case's groups.
proc check_capacitor_groups {fields folder} {
    set library [netlist_parse [read_text [file join $folder [dict get $fields file]]]]
    set elements [netlist_flatten $library [dict get $fields cell]]
    set groups [capacitor_groups $elements [dict get $fields groups]]
    set counts {}
    dict for {name group} $groups {
        lappend counts [llength [dict get $group units]] [llength [dict get $group wires]]
    }
    return $counts
}

# Sum printed capacitances into groups and return a, c, ca, d, cs1_f and cs2_f.
proc check_stage_ratios {fields folder} {
    set groups [dict create]
    set text {}
    foreach {name values} [dict get $fields capacitors] {
        set units {}
        set index 0
        foreach value $values {
            incr index
            lappend units x${name}_$index
            append text "@c.xdut.x${name}_$index.c1\[capacitance\] = $value\n"
        }
        dict set groups $name [dict create units $units wires {}]
    }
    if {[dict exists $fields garble]} {
        append text [join [dict get $fields garble]] \n
    }
    set sums [capacitor_sums xdut $groups [capacitor_values $text]]
    set ratios [stage_ratios $sums]
    return [list [dict get $ratios a] [dict get $ratios c] [dict get $ratios ca] [dict get $ratios d] \
        [dict get $ratios cs1_f] [dict get $ratios cs2_f]]
}

# Crossover of a made-up loop gain, A0 over a pole, and its time constant in ns.
proc check_crossover {fields folder} {
    set gain [dict get $fields gain]
    set pole [dict get $fields pole_hz]
    set frequencies {}
    set gains {}
    for {set i 0} {$i <= 80} {incr i} {
        set f [expr {10.0 * pow(10.0, $i / 10.0)}]
        lappend frequencies $f
        lappend gains [expr {20 * log10($gain / sqrt(1 + pow($f / $pole, 2)))}]
    }
    if {[dict exists $fields replace]} {
        lassign [dict get $fields replace] index word
        lset gains $index $word
    }
    set crossover [loop_crossover $frequencies $gains]
    return [list [expr {1e-6 * $crossover}] [loop_time_constant $crossover]]
}

# Slew rate from a current and a load, in V/ns.
proc check_slew {fields folder} {
    return [slew_rate [dict get $fields current] [dict get $fields load_f]]
}

# Settling time of a step at a slew rate and time constant, in ns.
proc check_settling {fields folder} {
    return [settling_time [dict get $fields step_v] [dict get $fields slew] [dict get $fields tau_ns] [dict get $fields band]]
}

# Noise split of a made-up spectrum: white + flicker/f + current/f^2 at the
# input, and the output shaped by 1/beta and a single pole. Each result is
# divided by the case's unit for it, so that one tolerance fits all four.
proc check_noise {fields folder} {
    set white [dict get $fields white]
    set flicker [dict get $fields flicker]
    set current [dict get $fields current]
    set beta [dict get $fields beta]
    set pole [dict get $fields pole_hz]
    set frequencies {}
    set input {}
    set output {}
    for {set i 0} {$i <= 90} {incr i} {
        set f [expr {pow(10.0, $i / 10.0)}]
        set in [expr {$white + $flicker / $f + $current / ($f * $f)}]
        lappend frequencies $f
        lappend input $in
        lappend output [expr {$in / ($beta * $beta) / (1 + pow($f / $pole, 2))}]
    }
    if {[dict exists $fields replace]} {
        lassign [dict get $fields replace] index word
        lset input $index $word
    }
    lassign [dict get $fields fit_hz] from to
    set results {}
    foreach value [noise_split $frequencies $input $output $from $to] \
        unit [dict get $fields units] {
        lappend results [expr {$value / $unit}]
    }
    return $results
}

# Variance that a summing-node noise current adds in one cycle.
proc check_summing_current {fields folder} {
    return [summing_current_variance [dict get $fields current] [dict get $fields period] \
        [dict get $fields sum_f] [dict get $fields sampling_f]]
}

# Transfer fit of U1 reads made from known k2, k3, input gain, reference gain,
# coupling, offset and leak: each phase 2 moves U1 by the step, and each next
# phase 1 by the coupling of the bottom plates' move from the reference to the
# next input. Returns k2, k3, ref_gain, coupling and the gain error in percent.
proc check_transfer {fields folder} {
    lassign [dict get $fields truth] k2 k3 gain ref_gain coupling offset leak
    set full_scale [dict get $fields full_scale]
    set coefficient [dict get $fields coefficient]
    set unit [expr {$coefficient * $full_scale}]
    set inputs [dict get $fields inputs]
    set decisions [dict get $fields decisions]
    set u 0.0
    set held {}
    set moved {}
    foreach x $inputs y $decisions next [lrange $inputs 1 end] {
        set v [expr {$x - $y}]
        lappend held $u
        set u [expr {$u + $offset + $leak * $u + $gain * $unit * ($x - $ref_gain * $y + $k2 * $v * $v + $k3 * $v * $v * $v)
            + $coupling * $full_scale * ($y - $x)}]
        lappend moved $u
        if {$next ne ""} {
            set u [expr {$u + $coupling * $full_scale * ($next - $y)}]
        }
    }
    if {[dict exists $fields replace]} {
        lassign [dict get $fields replace] index word
        lset moved $index $word
    }
    set fit [transfer_fit $inputs $decisions $held $moved $full_scale $coefficient]
    return [list [dict get $fit k2] [dict get $fit k3] [dict get $fit ref_gain] [dict get $fit coupling] [dict get $fit gain_error_pct]]
}

# Latest turn-on of the reference gates, in ns.
proc check_reference_delay {fields folder} {
    return [reference_delay [dict get $fields delays] [dict get $fields phase]]
}

# Part of a noise table's output power that comes from the devices of a
# pattern, at each frequency of the case's table.
proc check_noise_devices {fields folder} {
    return [lindex [noise_device_fractions [file join $folder [dict get $fields file]] [dict get $fields patterns]] 1]
}

# Share of the white variance for a made-up sweep: white input density, an
# output of that density through a single pole, and a group that holds the
# case's fraction below a corner frequency and another above it.
proc check_white_share {fields folder} {
    set white [dict get $fields white]
    set pole [dict get $fields pole_hz]
    lassign [dict get $fields fractions] below corner above
    set frequencies {}
    set input {}
    set output {}
    set fractions {}
    for {set i 0} {$i <= 90} {incr i} {
        set f [expr {pow(10.0, $i / 10.0)}]
        lappend frequencies $f
        lappend input $white
        lappend output [expr {$white / (1 + pow($f / $pole, 2))}]
        lappend fractions [expr {$f < $corner ? $below : $above}]
    }
    return [white_share $frequencies $input $output $white $fractions]
}

# Check a parameter set read from a case file.
proc check_parameters {fields folder} {
    set parameters [dict create]
    foreach line [split [read_text [file join $folder [dict get $fields file]]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set parameters {*}$line
    }
    return [model_parameters_check $parameters]
}

# Drain current of the tail devices found in a case's netlist, from printed values.
proc check_tail {fields folder} {
    set library [netlist_parse [read_text [file join $folder [dict get $fields file]]]]
    set elements [netlist_flatten $library [dict get $fields cell]]
    set devices [tail_devices $elements xota]
    return [list [llength $devices] [tail_current [dict get $fields printed] xdut $devices]]
}

# The amplifier's devices found in a case's netlist, as their positions in
# the flattened cell.
proc check_amplifier {fields folder} {
    set library [netlist_parse [read_text [file join $folder [dict get $fields file]]]]
    set elements [netlist_flatten $library [dict get $fields cell]]
    set amplifier xota
    if {[dict exists $fields amplifier]} {
        set amplifier [dict get $fields amplifier]
    }
    set names [lmap tokens $elements {lindex $tokens 0}]
    return [lmap name [amplifier_devices $elements $amplifier] {lsearch -exact $names $name}]
}

# Comparator offset from a threshold bracket and the bisection's range.
proc check_comparator {fields folder} {
    return [comparator_offset [dict get $fields low] [dict get $fields high] [dict get $fields range]]
}
