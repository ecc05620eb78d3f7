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

# Bench sources that step the first integrator once a cycle from first_cycle
# on, for steps of input level x in FS units and decision y. Each input changes
# in the phase 2 before its step, while the input switches are open, each
# decision 30 ns into its own phase 1, and reset is released 100 ns into the
# first step's phase 1. The deck must define period, vcm and half.
proc step_sources {steps first_cycle} {
    set vinp [list "0 {vcm+([lindex $steps 0 0])*half}"]
    set vinn [list "0 {vcm-([lindex $steps 0 0])*half}"]
    set level [expr {[lindex $steps 0 1] > 0 ? "vdd" : "0"}]
    set y1 [list "0 {$level}"]
    set y1b [list "0 {[expr {$level eq "vdd" ? "0" : "vdd"}]}"]
    set previous [lindex $steps 0]
    set cycle $first_cycle
    foreach step [lrange $steps 1 end] {
        incr cycle
        lassign $step x y
        lassign $previous x0 y0
        set change "[expr {$cycle - 0.25}]*period"
        lappend vinp "{$change} {vcm+($x0)*half} {$change+1n} {vcm+($x)*half}"
        lappend vinn "{$change} {vcm-($x0)*half} {$change+1n} {vcm-($x)*half}"
        set decide "$cycle*period+30n"
        set before [expr {$y0 > 0 ? "vdd" : "0"}]
        set after [expr {$y > 0 ? "vdd" : "0"}]
        lappend y1 "{$decide} {$before} {$decide+1n} {$after}"
        lappend y1b "{$decide} {[expr {$before eq "vdd" ? "0" : "vdd"}]} {$decide+1n} {[expr {$after eq "vdd" ? "0" : "vdd"}]}"
        set previous $step
    }
    set rst "0 {vdd} {$first_cycle*period+100n} {vdd} {$first_cycle*period+101n} 0"
    return [string map [list @VINP@ [join $vinp] @VINN@ [join $vinn] @Y1@ [join $y1] @Y1B@ [join $y1b] @RST@ $rst] {vinpsrc inpsrc 0 pwl(@VINP@)
rinp inpsrc vinp 100
vinnsrc innsrc 0 pwl(@VINN@)
rinn innsrc vinn 100
vy1src y1src 0 pwl(@Y1@)
ry1 y1src y1 100
vy1bsrc y1bsrc 0 pwl(@Y1B@)
ry1b y1bsrc y1b 100
vrstsrc rstsrc 0 pwl(@RST@)
rrst rstsrc rst 100
rtrim trim 0 1k}]
}
