# Offset trim search

# Find the trim code that brings the input offset nearest to zero.
#
# measure is a command prefix: {*}$measure CODE returns the residual offset in mV
# with TRIM held at CODE. On the tester it is a measurement of the part, in the
# testbench an ngspice run. A higher code must raise the residue, by about
# step_mv a code.
#
# The residue at code 0 and the nominal step give a first guess. From then on the
# step is the one measured between the two codes nearest the zero crossing, and
# the search measures the two codes around the crossing that it predicts, until
# two neighbouring codes lie on either side of zero (or the range ends). The one
# with the smaller residue wins. On a linear trim this takes three measurements.
# Returns {code residue_mv}.
proc trim_search {measure {bits 6} {step_mv 0.4}} {
    set lowest [expr {-(1 << ($bits - 1))}]
    set highest [expr {(1 << ($bits - 1)) - 1}]
    set residues [dict create]
    set most [expr {2 * $bits}]

    # code 0, then the first guess from the nominal step
    dict set residues 0 [trim_measure $measure 0]
    set code [trim_clamp [expr {round(-[dict get $residues 0] / $step_mv)}] $lowest $highest]
    if {$code == 0} {
        set code [expr {[dict get $residues 0] > 0 ? -1 : 1}]
    }
    dict set residues $code [trim_measure $measure $code]

    while 1 {
        # a bracket of neighbouring codes, or the end of the range
        set found [trim_bracket $residues $lowest $highest]
        if {$found ne ""} {
            return $found
        }
        if {[dict size $residues] >= $most} {
            error "trim_search: no sign change within $most measurements"
        }

        # the two codes nearest zero give the local step and the predicted crossing
        lassign [lsort -real -index 1 [lmap {c r} $residues {list $c [expr {abs($r)}]}]] first second
        set c1 [lindex $first 0]
        set c2 [lindex $second 0]
        set r1 [dict get $residues $c1]
        set r2 [dict get $residues $c2]
        set step [expr {($r2 - $r1) / double($c2 - $c1)}]
        if {$step <= 0} {
            error [format "trim_search: the residue fell from %.4f mV at code %d to %.4f mV at code %d" \
                [expr {$c1 < $c2 ? $r1 : $r2}] [expr {min($c1, $c2)}] [expr {$c1 < $c2 ? $r2 : $r1}] [expr {max($c1, $c2)}]]
        }
        set below [trim_clamp [expr {int(floor($c1 - $r1 / $step))}] $lowest $highest]
        set next ""
        foreach candidate [list $below [expr {$below + 1}]] {
            if {$candidate <= $highest && ![dict exists $residues $candidate]} {
                set next $candidate
                break
            }
        }
        if {$next eq ""} {
            # both predicted codes are known and do not bracket: step one code toward zero
            set next [trim_clamp [expr {$r1 > 0 ? $c1 - 1 : $c1 + 1}] $lowest $highest]
            if {[dict exists $residues $next]} {
                error "trim_search: the residues around code $c1 give no sign change"
            }
        }
        dict set residues $next [trim_measure $measure $next]
    }
}

# Return {code residue} for the better of two measured neighbours on either side of
# zero, or for an end of the range that the residue cannot cross; else "".
proc trim_bracket {residues lowest highest} {
    foreach code [lsort -integer [dict keys $residues]] {
        set residue [dict get $residues $code]
        if {$code == $highest && $residue <= 0} {
            return [list $code $residue]
        }
        if {$code == $lowest && $residue > 0} {
            return [list $code $residue]
        }
        set up [expr {$code + 1}]
        if {$residue <= 0 && [dict exists $residues $up] && [dict get $residues $up] > 0} {
            set above [dict get $residues $up]
            if {abs($above) < abs($residue)} {
                return [list $up $above]
            }
            return [list $code $residue]
        }
    }
    return ""
}

# Keep a code within the range.
proc trim_clamp {code lowest highest} {
    return [expr {max($lowest, min($highest, $code))}]
}

# Run one measurement and insist on a number.
proc trim_measure {measure code} {
    set residue [{*}$measure $code]
    if {![string is double -strict $residue]} {
        error "trim_search: measurement at code $code gave '$residue'"
    }
    return $residue
}

# Split a signed code into the six TRIM pin levels, bit 0 first.
proc trim_bits {code {bits 6}} {
    set lowest [expr {-(1 << ($bits - 1))}]
    set highest [expr {(1 << ($bits - 1)) - 1}]
    if {![string is integer -strict $code] || $code < $lowest || $code > $highest} {
        error "trim_bits: code '$code' is outside $lowest to $highest"
    }
    set word [expr {$code & ((1 << $bits) - 1)}]
    set levels {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend levels [expr {($word >> $bit) & 1}]
    }
    return $levels
}
