# Reference gating against the clock phases

# Columns of the table that the phases deck writes, after its time column.
set phase_columns {vdd p1e p1 y1 y2
    dpp dpn dnp dnn apy1 apy1b apy2 apy2b any1 any1b any2 any2b}

# Reference switch gates by the kind of switch they drive.
set phase_pmos_gates {dpp dpn apy1 apy1b apy2 apy2b}
set phase_nmos_gates {dnp dnn any1 any1b any2 any2b}

# Return the times at which values cross level in the given direction (rise or
# fall), interpolated between time points.
proc crossing_times {times values level direction} {
    set found {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set up [expr {$previous_value < $level && $value >= $level}]
            set down [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set weight [expr {($level - $previous_value) / ($value - $previous_value)}]
                lappend found [expr {$previous_time + $weight * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Return the intervals in which a gate holds its switch on, as {begin end} pairs
# within the record. A PMOS gate is on below level, an NMOS gate above it.
proc on_intervals {times values level kind} {
    set on_edge [expr {$kind eq "pmos" ? "fall" : "rise"}]
    set off_edge [expr {$kind eq "pmos" ? "rise" : "fall"}]
    set first [lindex $values 0]
    set on [expr {$kind eq "pmos" ? $first < $level : $first > $level}]
    set edges {}
    foreach time [crossing_times $times $values $level $on_edge] {
        lappend edges [list $time on]
    }
    foreach time [crossing_times $times $values $level $off_edge] {
        lappend edges [list $time off]
    }
    set intervals {}
    set begin [expr {$on ? [lindex $times 0] : ""}]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time what
        if {$what eq "on"} {
            set begin $time
        } elseif {$begin ne ""} {
            lappend intervals [list $begin $time]
            set begin ""
        }
    }
    if {$begin ne ""} {
        lappend intervals [list $begin [lindex $times end]]
    }
    return $intervals
}

# Merge overlapping intervals into their union, in time order.
proc interval_union {intervals} {
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval begin end
        if {[llength $merged] > 0 && $begin <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $end)}]
        } else {
            lappend merged [list $begin $end]
        }
    }
    return $merged
}

# Measure the reference gating of a phases record: rows of time and the columns
# of phase_columns, read from window_start on. Returns a dict in ns and V:
# off_gap_ns, the least time from the last reference gate turning off to p1e
# rising; on_gap_ns, the least time from p1 falling to the next gate turning on;
# integ1_on_ns, the longest time from p1 falling to a first-integrator gate turning on;
# decision_margin_ns, the least distance of a decision edge from any interval in
# which a reference switch is on (negative inside one); gate_high_v and
# gate_low_v, the extremes of every gate, and over_rail_mv, the furthest that one
# went past a rail. A switch counts as on from 10 % of the supply past its off
# level, and the phases count from 10 % of the supply.
proc reference_timing {rows window_start} {
    global phase_columns phase_pmos_gates phase_nmos_gates
    set width [expr {[llength $phase_columns] + 1}]
    set columns [dict create]
    foreach name [list time {*}$phase_columns] {
        dict set columns $name {}
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "a phases row has [llength $row] values, expected $width"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "unreadable value '$value' in a phases row"
            }
        }
        if {[lindex $row 0] < $window_start} {
            continue
        }
        foreach name [list time {*}$phase_columns] value $row {
            dict lappend columns $name $value
        }
    }
    set times [dict get $columns time]
    if {[llength $times] < 10} {
        error "the phases record holds [llength $times] time points in its window"
    }
    set supply 0.0
    foreach value [dict get $columns vdd] {
        set supply [expr {$supply + $value}]
    }
    set supply [expr {$supply / [llength $times]}]
    set low [expr {0.1 * $supply}]
    set high [expr {0.9 * $supply}]

    # intervals in which some reference switch is on, and the gate extremes
    set intervals {}
    set first_stage {}
    set gate_high -1e9
    set gate_low 1e9
    set over_rail -1e9
    foreach kind {pmos nmos} gates [list $phase_pmos_gates $phase_nmos_gates] {
        set level [expr {$kind eq "pmos" ? $high : $low}]
        foreach gate $gates {
            set values [dict get $columns $gate]
            set found [on_intervals $times $values $level $kind]
            lappend intervals {*}$found
            if {$gate in {dpp dpn dnp dnn}} {
                lappend first_stage {*}$found
            }
            foreach value $values rail [dict get $columns vdd] {
                set gate_high [expr {max($gate_high, $value)}]
                set gate_low [expr {min($gate_low, $value)}]
                set over_rail [expr {max($over_rail, $value - $rail, -$value)}]
            }
        }
    }
    set union [interval_union $intervals]

    # from the last reference turn-off to each rise of p1e
    set off_gaps {}
    foreach time [crossing_times $times [dict get $columns p1e] $low rise] {
        set last ""
        foreach interval $union {
            if {[lindex $interval 0] < $time} {
                set last [lindex $interval 1]
            }
        }
        if {$last ne ""} {
            lappend off_gaps [expr {$time - $last}]
        }
    }

    # from each fall of p1 to the next reference turn-on, of any switch and of
    # the first integrator's
    set on_gaps {}
    set first_delays {}
    set first_union [interval_union $first_stage]
    foreach time [crossing_times $times [dict get $columns p1] $low fall] {
        foreach list {on_gaps first_delays} intervals [list $union $first_union] {
            foreach interval $intervals {
                if {[lindex $interval 1] > $time} {
                    lappend $list [expr {[lindex $interval 0] - $time}]
                    break
                }
            }
        }
    }

    # each decision edge against the intervals
    set margins {}
    foreach name {y1 y2} {
        foreach direction {rise fall} {
            foreach time [crossing_times $times [dict get $columns $name] [expr {0.5 * $supply}] $direction] {
                set margin 1e9
                foreach interval $union {
                    lassign $interval begin end
                    if {$time >= $begin && $time <= $end} {
                        set margin [expr {-min($time - $begin, $end - $time)}]
                        break
                    }
                    set margin [expr {min($margin, abs($time - $begin), abs($time - $end))}]
                }
                lappend margins $margin
            }
        }
    }

    if {[llength $off_gaps] == 0 || [llength $first_delays] == 0} {
        error "the phases record shows no reference switch turning off before phase 1 and on after it"
    }
    if {[llength $margins] == 0} {
        error "the phases record holds no decision edge"
    }
    return [dict create \
        off_gap_ns [expr {1e9 * [tcl::mathfunc::min {*}$off_gaps]}] \
        on_gap_ns [expr {1e9 * [tcl::mathfunc::min {*}$on_gaps]}] \
        integ1_on_ns [expr {1e9 * [tcl::mathfunc::max {*}$first_delays]}] \
        decision_margin_ns [expr {1e9 * [tcl::mathfunc::min {*}$margins]}] \
        decision_edges [llength $margins] \
        gate_high_v $gate_high gate_low_v $gate_low \
        over_rail_mv [expr {1e3 * $over_rail}]]
}
