# Checks of the reference gating measurement

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl phases.tcl]

# Value of a piecewise-linear signal {t v t v ...} at time, held past its ends.
proc pwl_at {points time} {
    set previous_time ""
    foreach {point value} $points {
        if {$time <= $point} {
            if {$previous_time eq ""} {
                return $value
            }
            set weight [expr {($time - $previous_time) / ($point - $previous_time)}]
            return [expr {$previous_value + $weight * ($value - $previous_value)}]
        }
        set previous_time $point
        set previous_value $value
    }
    return $previous_value
}

# Build a phases record on a 0.05 ns grid from the signals that a case gives in
# ns and V. Every gate not given stays off, at its own rail, and the supply at 1.2 V.
proc phases_case_record {fields} {
    global phase_columns phase_pmos_gates
    set stop [dict get $fields stop_ns]
    set signals [dict create]
    foreach name $phase_columns {
        if {[dict exists $fields $name]} {
            dict set signals $name [dict get $fields $name]
        } elseif {$name eq "vdd" || $name in $phase_pmos_gates} {
            dict set signals $name {0 1.2}
        } else {
            dict set signals $name {0 0}
        }
    }
    set rows {}
    for {set step 0} {$step * 0.05 <= $stop} {incr step} {
        set time [expr {$step * 0.05}]
        set row [list [expr {1e-9 * $time}]]
        foreach name $phase_columns {
            lappend row [pwl_at [dict get $signals $name] $time]
        }
        lappend rows $row
    }
    if {[dict exists $fields replace]} {
        lassign [dict get $fields replace] index column word
        lset rows $index $column $word
    }
    return $rows
}

# Measure a made-up record and return the gaps and margin in ns and the
# furthest excursion past a rail in mV.
proc check_phases {fields folder} {
    set rows [phases_case_record $fields]
    set timing [reference_timing $rows [expr {1e-9 * [dict get $fields window_ns]}]]
    lmap name {off_gap_ns on_gap_ns integ1_on_ns decision_margin_ns over_rail_mv} {dict get $timing $name}
}
