# Running ngspice from the benches

# Run one deck in batch mode in its own folder and return what it printed.
# A run that exits badly or reports an error fails, because a bench that
# reads figures from a broken run would judge numbers that were never simulated.
#
# The kit's models sometimes stop with "timestep too small" at a clock edge,
# for some mismatch draws and corners and not others. Such a run is repeated
# with the trapezoidal method, then with a larger gmin, and the log says so.
# No tolerance is loosened, and any other failure stops the bench.
proc ngspice_run {deck} {
    set fallbacks [list {} {.option method=trap} {.option gmin=1e-10 itl4=50}]
    set original [read_text $deck]
    foreach extra $fallbacks {
        if {$extra ne ""} {
            puts "  [file tail $deck]: timestep too small, rerun with '$extra'"
            write_text $deck [regsub {\n\.end\s*$} $original "\n$extra\n.end\n"]
        }
        set text [ngspice_once $deck]
        if {![regexp -nocase {timestep too small} $text]} {
            ngspice_check $deck $text
            return $text
        }
    }
    error "ngspice stopped with timestep too small on $deck with every fallback"
}

# Run ngspice once and return its log, whatever happened.
proc ngspice_once {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder [file tail $deck] [file tail $log]} message]
    set text [read_text $log]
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
