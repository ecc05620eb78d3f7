# Charge-transfer linearity

# Fit the integrator's output steps against the voltage steps on its sampling
# capacitor (input minus the reference that the decision selects, in V) with a
# straight line. Return the gain error of the fitted slope against the coefficient
# in percent, and the largest deviation of a step from the line in ppm of full
# scale, referred to the input through the slope.
proc transfer_linearity {steps outputs full_scale coefficient} {
    if {[llength $steps] != [llength $outputs]} {
        error "transfer_linearity: [llength $steps] steps but [llength $outputs] outputs"
    }
    if {[llength $steps] < 5} {
        error "transfer_linearity: need at least five steps, got [llength $steps]"
    }
    foreach value [concat $steps $outputs [list $full_scale $coefficient]] {
        if {![string is double -strict $value]} {
            error "transfer_linearity: '$value' is not a number"
        }
    }
    if {$full_scale <= 0 || $coefficient <= 0} {
        error "transfer_linearity: full scale and coefficient must be positive"
    }

    # straight line with an offset
    set ones [lrepeat [llength $steps] 1.0]
    lassign [least_squares [list $ones $steps] $outputs] solution residuals
    set slope [lindex $solution 1]
    if {$slope <= 0} {
        error "transfer_linearity: the output does not rise with the input step"
    }

    # worst deviation, referred to the input
    set worst 0.0
    foreach residual $residuals {
        set worst [expr {max($worst, abs($residual))}]
    }
    set gain_error [expr {100.0 * ($slope / $coefficient - 1.0)}]
    return [list $gain_error [expr {1e6 * $worst / $slope / $full_scale}]]
}
