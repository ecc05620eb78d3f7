# Stage coefficients of the cascade

# Solve a least-squares fit of values against columns by modified Gram-Schmidt.
# Return the coefficients and the residuals. A column that the others explain
# fails, because its coefficient would be any number.
proc least_squares {columns values} {
    set count [llength $values]
    set basis {}
    set factors {}
    set targets {}
    set remaining $values
    foreach column $columns {
        if {[llength $column] != $count} {
            error "least_squares: a column holds [llength $column] values, not $count"
        }

        # remove the earlier directions
        set size [vector_dot $column $column]
        set factor {}
        foreach direction $basis {
            set projection [vector_dot $direction $column]
            lappend factor $projection
            set column [vector_sum $column $direction [expr {-$projection}]]
        }
        set norm [expr {sqrt([vector_dot $column $column])}]
        if {$size == 0.0 || $norm <= 1e-9 * sqrt($size)} {
            error "least_squares: column [llength $basis] is a combination of the others"
        }
        lappend factor $norm
        set direction {}
        foreach value $column {
            lappend direction [expr {$value / $norm}]
        }
        lappend basis $direction
        lappend factors $factor

        # project the values
        set projection [vector_dot $direction $remaining]
        lappend targets $projection
        set remaining [vector_sum $remaining $direction [expr {-$projection}]]
    }

    # back-substitute through the triangle
    set width [llength $columns]
    set solution [lrepeat $width 0.0]
    for {set row [expr {$width - 1}]} {$row >= 0} {incr row -1} {
        set total [lindex $targets $row]
        for {set column [expr {$row + 1}]} {$column < $width} {incr column} {
            set total [expr {$total - [lindex $factors $column $row] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$total / [lindex $factors $row $row]}]
    }
    return [list $solution $remaining]
}

# Return the dot product of two lists.
proc vector_dot {first second} {
    set total 0.0
    foreach x $first y $second {
        set total [expr {$total + $x * $y}]
    }
    return $total
}

# Return first + scale * second.
proc vector_sum {first second scale} {
    set result {}
    foreach x $first y $second {
        lappend result [expr {$x + $scale * $y}]
    }
    return $result
}

# Return the rms of a list.
proc vector_rms {values} {
    return [expr {sqrt([vector_dot $values $values] / [llength $values])}]
}

# Count the decisions that disagree with the sign of the sampled output.
# Outputs within the margin of zero are not counted.
proc decision_mismatches {outputs decisions margin} {
    if {[llength $outputs] != [llength $decisions]} {
        error "decision_mismatches: [llength $outputs] outputs against [llength $decisions] decisions"
    }
    set wrong 0
    foreach output $outputs decision $decisions {
        if {![string is double -strict $output]} {
            error "decision_mismatches: output '$output' is not a number"
        }
        if {$decision ne "1" && $decision ne "-1"} {
            error "decision_mismatches: decision '$decision' is not +1 or -1"
        }
        if {abs($output) > $margin && ($output > 0) != ($decision > 0)} {
            incr wrong
        }
    }
    return $wrong
}

# Fit both stages of the cascade to a record sampled once a cycle.
#   stage 1: U1[n+1] - U1[n] = a*FS*(x - Y1[n]) + offset1
#   stage 2: U2[n+1] - U2[n] = c*U1[n] - ca*FS*Y1[n] - d*FS*Y2[n] + offset2
# U1 and U2 are differential outputs in V, Y1 and Y2 are +1 or -1, x is the DC
# input in units of FS, and FS is the reference in V. Every coefficient of a
# working cascade is positive. A negative one means an inverted path, and a
# residual above residual_limit times the rms step means that the record does
# not follow the model (samples out of step, a clipped output), so both fail.
proc stage_coefficients {u1 u2 y1 y2 input full_scale {min_steps 100} {residual_limit 0.01}} {
    set count [llength $u1]

    # check the record
    foreach name {u1 u2 y1 y2} {
        set values [set $name]
        if {[llength $values] != $count} {
            error "stage_coefficients: $name holds [llength $values] samples, u1 $count"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "stage_coefficients: $name sample $index is not a number: '$value'"
            }
            if {[string index $name 0] eq "y" && $value != 1 && $value != -1} {
                error "stage_coefficients: $name sample $index is $value, not +1 or -1"
            }
            incr index
        }
    }
    foreach name {input full_scale} {
        if {![string is double -strict [set $name]]} {
            error "stage_coefficients: $name '[set $name]' is not a number"
        }
    }
    if {$full_scale <= 0} {
        error "stage_coefficients: full scale $full_scale V is not positive"
    }
    set steps [expr {$count - 1}]
    if {$steps < $min_steps} {
        error "stage_coefficients: $steps steps, at least $min_steps are needed"
    }

    # build the steps and columns
    set step1 {}
    set step2 {}
    set feedback1 {}
    set coupling {}
    set feedback2 {}
    set ones {}
    for {set n 0} {$n < $steps} {incr n} {
        set next [expr {$n + 1}]
        lappend step1 [expr {[lindex $u1 $next] - [lindex $u1 $n]}]
        lappend step2 [expr {[lindex $u2 $next] - [lindex $u2 $n]}]
        lappend feedback1 [expr {$full_scale * ($input - [lindex $y1 $n])}]
        lappend coupling [expr {-$full_scale * [lindex $y1 $n]}]
        lappend feedback2 [expr {-$full_scale * [lindex $y2 $n]}]
        lappend ones 1.0
    }

    # fit each stage
    if {[catch {least_squares [list $feedback1 $ones] $step1} fit1]} {
        error "stage_coefficients: stage 1 can't be fitted: $fit1"
    }
    if {[catch {least_squares [list [lrange $u1 0 end-1] $coupling $feedback2 $ones] $step2} fit2]} {
        error "stage_coefficients: stage 2 can't be fitted: $fit2"
    }
    lassign $fit1 solution1 residual1
    lassign $fit2 solution2 residual2
    lassign $solution1 a offset1
    lassign $solution2 c ca d offset2
    set result [dict create steps $steps a $a c $c ca $ca d $d \
        step_offset1_mv [expr {1000.0 * $offset1}] step_offset2_mv [expr {1000.0 * $offset2}] \
        residual1_mv [expr {1000.0 * [vector_rms $residual1]}] \
        residual2_mv [expr {1000.0 * [vector_rms $residual2]}]]

    # check signs and residuals
    foreach name {a c ca d} {
        if {[dict get $result $name] <= 0} {
            error [format "stage_coefficients: %s = %.5f is not positive, so that path is missing or inverted" \
                $name [dict get $result $name]]
        }
    }
    foreach stage {1 2} steps_of_stage [list $step1 $step2] {
        set residual [dict get $result residual${stage}_mv]
        set limit [expr {1000.0 * $residual_limit * [vector_rms $steps_of_stage]}]
        if {$residual > $limit} {
            error [format "stage_coefficients: stage %d leaves an rms residual of %.3f mV, above %.3f mV, so the record does not follow the model" \
                $stage $residual $limit]
        }
    }

    # cancellation ratio
    set k [expr {$c * $a / $d}]
    dict set result k $k
    dict set result k_error_pct [expr {100.0 * abs($k - 1.0)}]
    return $result
}
