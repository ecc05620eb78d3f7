# Running ngspice from the benches

# Run one deck in batch mode in its own folder and return what it printed.
# A run that exits badly or reports an error fails, because a bench that
# reads figures from a broken run would judge numbers that were never simulated.
#
# The kit's models sometimes stop with "timestep too small" at a clock edge,
# for some mismatch draws and corners and not others. Such a run is repeated
# with each extra option line of fallbacks in turn (the trapezoidal method, then
# a larger gmin, unless the caller gives none), and the log says so. No
# tolerance is loosened, and any other failure stops the bench.
proc ngspice_run {deck {fallbacks {{.option method=trap} {.option gmin=1e-10 itl4=50}}}} {
    set original [read_text $deck]
    set attempt 0
    foreach extra [list {} {*}$fallbacks] {
        if {$extra ne ""} {
            puts "  [file tail $deck]: timestep too small, rerun with '$extra'"
            write_text $deck [regsub {\n\.end\s*$} $original "\n$extra\n.end\n"]
        }
        set text [ngspice_once $deck]
        if {![regexp -nocase {timestep too small} $text]} {
            ngspice_check $deck $text
            return $text
        }
        # keep the failed attempt's log, and say where it stopped
        incr attempt
        write_text "[file rootname $deck].failed$attempt.log" $text
        if {[regexp -nocase {timestep too small; time = ([-+0-9.eE]+)} $text -> stopped]} {
            puts "  [file tail $deck]: stopped at $stopped s"
        }
    }
    error "ngspice stopped with timestep too small on $deck with every fallback"
}

# Run ngspice once and return its log, whatever happened.
# Its notes on stderr are appended after its output rather than mixed in, because
# a note written in the middle of an output line breaks that line's figure.
proc ngspice_once {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set notes [file rootname $deck].notes
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2> "$4"} sh $folder \
        [file tail $deck] [file tail $log] [file tail $notes]} message]
    set text "[read_text $log][read_text $notes]"
    write_text $log $text
    file delete $notes
    if {$status && ![regexp -nocase {timestep too small} $text]} {
        error "ngspice failed on $deck: $message"
    }
    return $text
}

# Fail on any error that a run reported.
proc ngspice_check {deck text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|no such command|unable to open|undefined parameter|failed!} $line]} {
            error "ngspice reported a problem in $deck: [string trim $line]"
        }
    }
}

# Pick the figures that a run printed as "name = number".
proc ngspice_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# Return one figure of a run, failing when it is missing.
proc ngspice_figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the run printed no figure '$name'"
    }
    return [dict get $figures $name]
}

# Read a table that wrdata wrote, one list of numbers per line.
proc ngspice_table {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set row {}
        foreach word $line {
            if {![string is double -strict $word]} {
                close $channel
                error "unreadable value '$word' in $path"
            }
            lappend row $word
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] == 0} {
        error "empty table at $path"
    }
    return $rows
}

# Read the table that ngspice's eprint writes for event-driven nodes.
# Returns rows of {time state ...} in time order, one state a node, such as 0s or 1s.
# The names must be the nodes that the table lists, in that order.
proc event_table {path names} {
    if {![file readable $path]} {
        error "no event table at $path"
    }
    set lines [split [read_text $path] \n]
    set at [lsearch -exact $lines "Time or Step"]
    if {$at < 0} {
        error "event table $path has no header"
    }
    set listed [lrange $lines [expr {$at + 1}] [expr {$at + [llength $names]}]]
    foreach name $names found $listed {
        if {[string tolower [string trim $found]] ne [string tolower $name]} {
            error "event table $path lists '[string trim $found]' where '$name' was expected"
        }
    }
    set rows {}
    foreach line [lrange $lines [expr {$at + 1 + [llength $names]}] end] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string range $line 0 3] eq "****"} {
            break
        }
        if {[llength $line] != [llength $names] + 1 || ![string is double -strict [lindex $line 0]]} {
            error "unreadable event row '$line' in $path"
        }
        foreach state [lrange $line 1 end] {
            if {![regexp {^[01U][srzu]$} $state]} {
                error "unreadable state '$state' in $path"
            }
        }
        if {[llength $rows] > 0 && [lindex $line 0] < [lindex $rows end 0]} {
            error "event table $path goes back in time at [lindex $line 0]"
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "empty event table at $path"
    }
    return $rows
}

# Logic levels (0 or 1) of the nodes of an event table at each of the given times,
# taken from the last event at or before each time. An unknown level fails.
proc event_levels {rows times} {
    set result {}
    set index -1
    set count [llength $rows]
    foreach time $times {
        while {$index + 1 < $count && [lindex $rows [expr {$index + 1}] 0] <= $time} {
            incr index
        }
        if {$index < 0} {
            error [format "no event at or before %.4e s" $time]
        }
        set levels {}
        foreach state [lrange [lindex $rows $index] 1 end] {
            set level [string index $state 0]
            if {$level eq "U"} {
                error [format "an unknown level at %.4e s" $time]
            }
            lappend levels $level
        }
        lappend result $levels
    }
    return $result
}

# Read a text file whole.
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a text file whole.
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Insist that the sign-off tool set an environment variable.
proc bench_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}
