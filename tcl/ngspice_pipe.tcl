# ngspice in pipe mode

# Start ngspice -p in the deck's folder and load the deck.
# transient is the tran command that the first advance issues. Everything sent
# and received is copied to a log beside the deck.
proc pipe_open {deck transient} {
    set folder [file dirname $deck]
    set channel [open [list |sh -c {cd "$1" && exec ngspice -p 2>&1} sh $folder] r+]
    fconfigure $channel -buffering line -translation lf
    set ::pipe_state($channel,log) [open [file rootname $deck].log w]
    set ::pipe_state($channel,deck) $deck
    set ::pipe_state($channel,transient) $transient
    set ::pipe_state($channel,started) 0
    set ::pipe_state($channel,count) 0
    if {[catch {pipe_command $channel [list "source [file tail $deck]"]} message options]} {
        pipe_close $channel
        return -options $options $message
    }
    return $channel
}

# Send commands and fail on any problem that the reply reports.
proc pipe_command {channel commands} {
    return [pipe_check $::pipe_state($channel,deck) [pipe_send $channel $commands]]
}

# Send commands and return everything printed up to an echoed marker.
proc pipe_send {channel commands} {
    set log $::pipe_state($channel,log)
    set marker "pipe_done_[incr ::pipe_state($channel,count)]"
    foreach command [list {*}$commands "echo $marker"] {
        puts $channel $command
        puts $log "> $command"
    }
    set text ""
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {$line eq $marker} {
            flush $log
            return $text
        }
        append text $line \n
    }
    flush $log
    error "ngspice ended in $::pipe_state($channel,deck) before answering: [string range $text end-400 end]"
}

# Fail on a reply that reports a problem.
# "timestep too small" gets its own error code, so the caller can restart.
proc pipe_check {deck text} {
    if {[regexp -nocase -line {^.*timestep too small.*$} $text line]} {
        return -code error -errorcode {NGSPICE TIMESTEP} \
            "ngspice stopped with timestep too small in $deck: [string trim $line]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|^\s*warning from checkvalid} $line]} {
            error "ngspice reported a problem in $deck: [string trim $line]"
        }
    }
    ngspice_check $deck $text
    return $text
}

# Return the time where an advance stopped, from its reply.
# A transient that ends or stops short of the target time fails.
proc pipe_stopped_at {text target} {
    if {![string is double -strict $target]} {
        error "pipe_stopped_at: target '$target' is not a number"
    }
    if {![regexp -line {condition met: stop\s+when time >} $text]} {
        error "the transient did not stop at its breakpoint near $target s"
    }
    set now [ngspice_figure [ngspice_figures $text] pipe_now]
    if {$now < $target} {
        error "the transient stopped at $now s, short of $target s"
    }
    return $now
}

# Run the transient on to just past a time and stop there.
# A breakpoint stays true once passed, so each advance deletes the last one.
proc pipe_advance {channel time} {
    set commands [list "delete all" [format "stop when time > %.12g" $time]]
    if {$::pipe_state($channel,started)} {
        lappend commands resume
    } else {
        lappend commands $::pipe_state($channel,transient)
        set ::pipe_state($channel,started) 1
    }
    lappend commands {let pipe_now = time[length(time)-1]} "print pipe_now"
    return [pipe_stopped_at [pipe_command $channel $commands] $time]
}

# Pick the values that meas printed under the given names, in that order.
proc pipe_values {text names} {
    set figures [ngspice_figures $text]
    set values {}
    foreach name $names {
        set count [llength [regexp -all -inline -line "^\\s*$name\\s*=" $text]]
        if {$count > 1} {
            error "the reply printed '$name' $count times"
        }
        lappend values [ngspice_figure $figures $name]
    }
    return $values
}

# Read vectors at a time already simulated, interpolated between time points.
# Each read gets names of its own, because a failed meas keeps its old value.
proc pipe_read {channel time vectors} {
    set commands {}
    set names {}
    foreach vector $vectors {
        set name "pipe_read_[incr ::pipe_state($channel,count)]"
        lappend commands [format "meas tran %s find %s at=%.12g" $name $vector $time]
        lappend names $name
    }
    return [pipe_values [pipe_command $channel $commands] $names]
}

# Change the DC value of a source from the next time point on.
proc pipe_alter {channel source value} {
    if {![string is double -strict $value]} {
        error "pipe_alter: value '$value' for $source is not a number"
    }
    pipe_command $channel [list "alter $source dc=$value"]
}

# Return the accepted and rejected time points of the transient so far.
# The time points measure the cost, because the seconds that rusage gives
# for a transient that was resumed do not add up to the time it took.
proc pipe_usage {channel} {
    return [pipe_usage_figures [pipe_command $channel [list "rusage accept rejected"]]]
}

# Pick the counts of time points from the reply of rusage.
proc pipe_usage_figures {text} {
    set figures {}
    foreach label {{Accepted timepoints} {Rejected timepoints}} {
        if {![regexp -line "^$label = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            error "rusage printed no number for '$label'"
        }
        lappend figures $value
    }
    return $figures
}

# Quit ngspice and close the log.
proc pipe_close {channel} {
    catch {
        puts $channel quit
        flush $channel
    }
    catch {close $channel}
    close $::pipe_state($channel,log)
    array unset ::pipe_state $channel,*
}
