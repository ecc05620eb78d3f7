# Tests of the measurement code

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice ngspice_pipe sinc2 trim_search offset stability coefficients netlist linearity} {
    source [file join $root tcl $library.tcl]
}
set cases [file join $root tests cases]

# checks of other areas, each as a proc named check_KIND
foreach path [lsort [glob -nocomplain -directory [file join $root tests] checks_*.tcl]] {
    source $path
}

# Read a case file into a dict of key and words.
proc read_case {path} {
    set fields [dict create]
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set fields [lindex $line 0] [lrange $line 1 end]
    }
    return $fields
}

# Expand run-length words such as 0.5*128 and (1 -1)*64.
proc expand_samples {words} {
    set samples {}
    set text [join $words " "]
    while {[string trim $text] ne ""} {
        set text [string trimleft $text]
        if {[regexp {^\(([^)]*)\)\*(\d+)(.*)$} $text -> group count text]} {
            for {set i 0} {$i < $count} {incr i} {
                lappend samples {*}$group
            }
        } elseif {[regexp {^(\S+)\*(\d+)(.*)$} $text -> value count text]} {
            lappend samples {*}[lrepeat $count $value]
        } else {
            regexp {^(\S+)(.*)$} $text -> value text
            lappend samples $value
        }
    }
    return $samples
}

# A linear part: residue = offset + step * code, counting the measurements.
proc linear_part {offset step code} {
    incr ::measurements
    if {![string is double -strict $offset]} {
        return $offset
    }
    return [expr {$offset + $step * $code}]
}

# Make the record of an ideal 1-1 cascade from its coefficients, one sample a cycle.
proc cascade_record {coefficients offsets_mv input full_scale samples} {
    lassign $coefficients a c ca d
    lassign $offsets_mv offset1 offset2
    set u1 0.0
    set u2 0.0
    set record [dict create u1 {} u2 {} y1 {} y2 {}]
    for {set n 0} {$n < $samples} {incr n} {
        set y1 [expr {$u1 >= 0 ? 1 : -1}]
        set y2 [expr {$u2 >= 0 ? 1 : -1}]
        foreach name {u1 u2 y1 y2} {
            dict lappend record $name [set $name]
        }
        set next [expr {$u1 + $a * $full_scale * ($input - $y1) + 0.001 * $offset1}]
        set u2 [expr {$u2 + $c * $u1 - $ca * $full_scale * $y1 - $d * $full_scale * $y2 + 0.001 * $offset2}]
        set u1 $next
    }
    return $record
}

# Spoil a record as a case asks: negate, delay by one sample, fill, clip or replace one sample.
proc spoil_record {record fields} {
    if {[dict exists $fields negate]} {
        foreach name [dict get $fields negate] {
            set values {}
            foreach value [dict get $record $name] {
                lappend values [expr {-$value}]
            }
            dict set record $name $values
        }
    }
    if {[dict exists $fields delay]} {
        foreach name [dict get $fields delay] {
            set values [dict get $record $name]
            dict set record $name [list [lindex $values 0] {*}[lrange $values 0 end-1]]
        }
    }
    if {[dict exists $fields fill]} {
        foreach {name value} [dict get $fields fill] {
            dict set record $name [lrepeat [llength [dict get $record $name]] $value]
        }
    }
    if {[dict exists $fields clip]} {
        lassign [dict get $fields clip] name limit
        set values {}
        foreach value [dict get $record $name] {
            lappend values [expr {max(-$limit, min($limit, $value))}]
        }
        dict set record $name $values
    }
    if {[dict exists $fields replace]} {
        lassign [dict get $fields replace] name index word
        set values [dict get $record $name]
        lset values $index $word
        dict set record $name $values
    }
    return $record
}

# Flatten a case's netlist, break its loops if asked, and compare the
# result line by line with the file that the case names.
proc netlist_case {fields folder} {
    set library [netlist_parse [read_text [file join $folder [dict get $fields file]]]]
    set elements [netlist_flatten $library [dict get $fields cell]]
    if {[dict get $fields check] eq "break"} {
        set elements [netlist_break_outputs $elements xota]
        set elements [netlist_break_cmfb $elements xota xota_cmfb_g]
    }
    set expected {}
    foreach line [split [read_text [file join $folder [dict get $fields lines]]] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ni {* .}} {
            lappend expected $line
        }
    }
    set number 0
    foreach tokens $elements line $expected {
        incr number
        if {[join $tokens] ne $line} {
            error "line $number reads '[join $tokens]' instead of '$line'"
        }
    }
    return [llength $expected]
}

# Check a recorded reply of ngspice in pipe mode and read what the case asks from it.
proc pipe_case {fields folder} {
    set name [dict get $fields file]
    set text [pipe_check $name [read_text [file join $folder $name]]]
    switch -- [dict get $fields check] {
        pipe_stop {
            return [pipe_stopped_at $text [dict get $fields target]]
        }
        pipe_usage {
            return [pipe_usage_figures $text]
        }
    }
    return [pipe_values $text [dict get $fields names]]
}

# Work out one case and return its result.
proc run_case {fields folder} {
    switch -- [dict get $fields check] {
        sinc2 {
            return [sinc2_mean [expand_samples [dict get $fields samples]]]
        }
        combined {
            set values {}
            foreach {bit2 bit1 bit0} [dict get $fields levels] {
                lappend values [combined_value $bit2 $bit1 $bit0 [dict get $fields threshold]]
            }
            return $values
        }
        trim {
            set ::measurements 0
            lassign [trim_search [list linear_part [dict get $fields offset_mv] [dict get $fields step_mv]]] code residue
            if {[dict exists $fields measurements] && $::measurements != [dict get $fields measurements]} {
                return "$code after $::measurements measurements"
            }
            return $code
        }
        drift {
            return [offset_from_drift [dict get $fields start] [dict get $fields end] \
                [dict get $fields cycles] [dict get $fields coefficient]]
        }
        output {
            return [offset_from_output [expand_samples [dict get $fields samples]] [dict get $fields full_scale]]
        }
        worst {
            return [worst_of {*}[dict get $fields values]]
        }
        table {
            return [ngspice_table [file join $folder [dict get $fields file]]]
        }
        events {
            set rows [event_table [file join $folder [dict get $fields file]] [dict get $fields names]]
            return [join [event_levels $rows [dict get $fields times]]]
        }
        coefficients {
            set record [cascade_record [dict get $fields cascade] [dict get $fields offsets_mv] \
                [dict get $fields input] [dict get $fields full_scale] [dict get $fields samples]]
            set record [spoil_record $record $fields]
            set fit [stage_coefficients [dict get $record u1] [dict get $record u2] \
                [dict get $record y1] [dict get $record y2] [dict get $fields input] [dict get $fields full_scale]]
            set values {}
            foreach name [dict get $fields report] {
                lappend values [dict get $fit $name]
            }
            return $values
        }
        linearity {
            return [transfer_linearity [dict get $fields steps] [dict get $fields outputs] \
                [dict get $fields full_scale] [dict get $fields coefficient]]
        }
        decisions {
            return [decision_mismatches [dict get $fields outputs] [dict get $fields decisions] [dict get $fields margin]]
        }
        flatten - break {
            # An expected failure must fail for the reason the case gives.
            set status [catch {netlist_case $fields $folder} result]
            if {$status && [dict exists $fields says] && [string first [dict get $fields says] $result] < 0} {
                return "another error: $result"
            }
            return -code $status $result
        }
        pipe_stop - pipe_read - pipe_usage {
            # An expected failure must fail for the reason and with the code the case gives.
            set status [catch {pipe_case $fields $folder} result options]
            if {$status && [dict exists $fields says] && [string first [dict get $fields says] $result] < 0} {
                return "another error: $result"
            }
            if {$status && [dict exists $fields code] && [dict get $options -errorcode] ne [dict get $fields code]} {
                return "another error code: [dict get $options -errorcode]"
            }
            return -code $status $result
        }
        default {
            set kind [dict get $fields check]
            if {[llength [info procs check_$kind]] == 1} {
                return [check_$kind $fields $folder]
            }
            error "unknown check '$kind'"
        }
    }
}

# Compare a result with what the case expects, within an absolute tolerance
# where the case gives one.
proc matches {result expected {within ""}} {
    if {[llength $result] != [llength $expected]} {
        return 0
    }
    foreach got $result want $expected {
        set tolerance [expr {$within eq "" ? 1e-6 * max(1.0, abs($want)) : $within}]
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}

set passed 0
set failed 0
set missed 0
foreach path [lsort [glob -directory $cases *.case]] {
    set name [file rootname [file tail $path]]
    set fields [read_case $path]
    set expected [dict get $fields expect]
    set status [catch {run_case $fields $cases} result]
    if {$expected eq "error"} {
        set ok $status
        set seen [expr {$status ? "error: $result" : $result}]
    } else {
        set within [expr {[dict exists $fields within] ? [dict get $fields within] : ""}]
        set ok [expr {!$status && [matches $result $expected $within]}]
        set seen $result
    }
    if {$ok} {
        incr passed
        puts "pass $name"
    } elseif {[dict exists $fields known_miss]} {
        # A listed miss is printed with its reason and does not fail the run.
        incr missed
        puts "MISS $name: expected $expected, got $seen ([dict get $fields known_miss])"
    } else {
        incr failed
        puts "FAIL $name: expected $expected, got $seen"
    }
}
if {$missed > 0} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
