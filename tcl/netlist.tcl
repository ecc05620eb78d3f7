# SPICE netlist editing

# Read a netlist into its subcircuits and the lines outside them.
# Names and nets are kept in lower case, as ngspice reads them. A netlist
# that cannot be read whole fails here, so that no probe lands on half a cell.
proc netlist_parse {text} {
    set order {}
    set cells [dict create]
    array set body {}
    set open ""
    foreach entry [netlist_lines $text] {
        lassign $entry number line
        set tokens [netlist_tokens $line]
        set card [string tolower [lindex $tokens 0]]
        if {$card eq ".subckt"} {
            if {$open ne ""} {
                error "line $number: .subckt inside subcircuit $open"
            }
            set tokens [string tolower $tokens]
            set open [lindex $tokens 1]
            if {$open eq ""} {
                error "line $number: .subckt with no name"
            }
            if {[dict exists $cells $open]} {
                error "line $number: subcircuit $open defined twice"
            }
            set ports [lrange $tokens 2 end]
            if {[lsearch -glob $ports *=*] >= 0 || "params:" in $ports} {
                error "line $number: subcircuit $open has parameters, which cannot be flattened"
            }
            dict set cells $open [dict create ports $ports elements {}]
            set body($open) {}
            lappend order [list cell $open]
        } elseif {$card eq ".ends"} {
            if {$open eq ""} {
                error "line $number: .ends outside any subcircuit"
            }
            set name [string tolower [lindex $tokens 1]]
            if {$name ne "" && $name ne $open} {
                error "line $number: .ends $name closes subcircuit $open"
            }
            set open ""
        } elseif {$open ne ""} {
            if {[string index $card 0] eq "."} {
                error "line $number: $card inside subcircuit $open is not supported"
            }
            set tokens [string tolower $tokens]
            if {[catch {netlist_node_count $tokens} message]} {
                error "line $number: $message"
            }
            lappend body($open) $tokens
        } else {
            lappend order [list line $line]
        }
    }
    if {$open ne ""} {
        error "subcircuit $open has no .ends"
    }
    foreach name [array names body] {
        dict set cells $name elements $body($name)
    }
    return [dict create order $order cells $cells]
}

# Split a netlist into lines, joining continuations and dropping comments.
proc netlist_lines {text} {
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        regsub {;.*$} $raw "" raw
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Split one line into words, with each parameter as one word.
proc netlist_tokens {line} {
    regsub -all {\s*=\s*} $line = line
    return [regexp -all -inline {\S+} $line]
}

# Return how many nets an element connects.
proc netlist_node_count {tokens} {
    set name [lindex $tokens 0]
    switch -- [string index $name 0] {
        c - r - l - d {
            set count 2
            set least 4
        }
        v - i {
            set count 2
            set least 3
        }
        m - e - g {
            set count 4
            set least 6
        }
        x {
            # The subcircuit is the last word before the parameters.
            set model [llength $tokens]
            while {$model > 1 && [string match *=* [lindex $tokens $model-1]]} {
                incr model -1
            }
            incr model -1
            if {$model < 2 || [lsearch -glob [lrange $tokens 0 $model] *=*] >= 0} {
                error "instance $name has no nets or no subcircuit"
            }
            return [expr {$model - 1}]
        }
        default {
            error "element $name is of a kind that cannot be flattened"
        }
    }
    if {[llength $tokens] < $least || [lsearch -glob [lrange $tokens 0 $count] *=*] >= 0} {
        error "element $name is incomplete"
    }
    return $count
}

# Return the nets of one element.
proc netlist_nodes {tokens} {
    return [lrange $tokens 1 [netlist_node_count $tokens]]
}

# Return the subcircuit of an instance, or "" for any other element.
proc netlist_model {tokens} {
    if {[string index [lindex $tokens 0] 0] ne "x"} {
        return ""
    }
    return [lindex $tokens [expr {[netlist_node_count $tokens] + 1}]]
}

# Add the subcircuits of a second netlist that the first lacks.
proc netlist_merge {library other} {
    dict for {name cell} [dict get $other cells] {
        if {[dict exists $library cells $name]} {
            if {[dict get $library cells $name] ne $cell} {
                error "subcircuit $name differs between the two netlists"
            }
            continue
        }
        dict set library cells $name $cell
        dict lappend library order [list cell $name]
    }
    return $library
}

# Return the elements of one subcircuit with every subcircuit of the netlist
# expanded. Kit devices and any other undefined subcircuits stay as leaves.
# Inner nets and elements take their instance path joined by underscores
# (xota/cmfb becomes xota_cmfb), as in an extracted netlist, and a flat
# subcircuit comes back as it was.
proc netlist_flatten {library name} {
    if {![dict exists $library cells $name]} {
        error "no subcircuit $name in the netlist"
    }
    set elements [netlist_expand $library $name "" {} [list $name]]
    set names {}
    foreach tokens $elements {
        lappend names [lindex $tokens 0]
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "flattening $name gives two elements the same name"
    }
    return $elements
}

# Expand one subcircuit under an instance path, its ports joined to nets.
proc netlist_expand {library name path nets stack} {
    set cell [dict get $library cells $name]
    set map [dict create 0 0 gnd gnd]
    if {$path ne ""} {
        foreach port [dict get $cell ports] net $nets {
            dict set map $port $net
        }
    }
    set flat {}
    foreach tokens [dict get $cell elements] {
        set count [netlist_node_count $tokens]
        set nodes {}
        foreach node [lrange $tokens 1 $count] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } elseif {$path eq ""} {
                lappend nodes $node
            } else {
                lappend nodes ${path}_$node
            }
        }
        set element [lindex $tokens 0]
        set model [netlist_model $tokens]
        if {$model ne "" && [dict exists $library cells $model]} {
            if {$model in $stack} {
                error "subcircuit $model contains itself"
            }
            set ports [dict get $library cells $model ports]
            if {[llength $nodes] != [llength $ports]} {
                error "instance $element of $model has [llength $nodes] nets for [llength $ports] ports"
            }
            if {[llength $tokens] > $count + 2} {
                error "instance $element passes parameters to $model"
            }
            set inner [expr {$path eq "" ? $element : "${path}_$element"}]
            lappend flat {*}[netlist_expand $library $model $inner $nodes [linsert $stack end $model]]
            continue
        }
        if {$path ne ""} {
            set letter [string index $element 0]
            set element [expr {$letter eq "x" ? "${path}_$element" : "$letter${path}_$element"}]
        }
        lappend flat [list $element {*}$nodes {*}[lrange $tokens $count+1 end]]
    }
    return $flat
}

# Return every net of a list of elements.
proc netlist_nets {elements} {
    set nets {}
    foreach tokens $elements {
        lappend nets {*}[netlist_nodes $tokens]
    }
    return [lsort -unique $nets]
}

# Fail unless every given net is used in the elements.
proc netlist_require_nets {elements nets} {
    set present [netlist_nets $elements]
    foreach net $nets {
        if {$net ni $present} {
            error "cannot find net $net to probe"
        }
    }
}

# Fail if any given net or element name is already in use.
proc netlist_require_new {elements nets names} {
    set present [netlist_nets $elements]
    foreach net $nets {
        if {$net in $present} {
            error "net $net is already in use"
        }
    }
    foreach tokens $elements {
        if {[lindex $tokens 0] in $names} {
            error "element [lindex $tokens 0] is already in use"
        }
    }
}

# Return the MOS devices of a flat subcircuit as index, type (n or p),
# drain, gate, source and bulk.
proc netlist_mos {elements} {
    set devices {}
    set index -1
    foreach tokens $elements {
        incr index
        if {![regexp {^sg13_(?:lv|hv)_([np])mos$} [netlist_model $tokens] -> type]} {
            continue
        }
        set nodes [netlist_nodes $tokens]
        if {[llength $nodes] != 4} {
            error "MOS device [lindex $tokens 0] has [llength $nodes] terminals"
        }
        lappend devices [list $index $type {*}$nodes]
    }
    return $devices
}

# Break the differential loop at the amplifier's outputs. Each output cascode
# (PMOS to the amplifier's top net, NMOS to its folding net) gets its output
# terminal moved to outp_x or outn_x, and the rest of the cell stays on
# outp and outn.
proc netlist_break_outputs {elements amplifier} {
    netlist_require_nets $elements {outp outn}
    netlist_require_new $elements {outp_x outn_x} {}
    set inner [dict create ${amplifier}_topp p ${amplifier}_foldp n ${amplifier}_topn p ${amplifier}_foldn n]
    set found [dict create]
    foreach device [netlist_mos $elements] {
        lassign $device index type drain gate source bulk
        foreach side {p n} {
            set output out$side
            if {$drain eq $output} {
                set position 1
                set other $source
            } elseif {$source eq $output} {
                set position 3
                set other $drain
            } else {
                continue
            }
            if {$other ni [list ${amplifier}_top$side ${amplifier}_fold$side]} {
                continue
            }
            set name [lindex $elements $index 0]
            if {$type ne [dict get $inner $other]} {
                error "$name joins $output to $other but is not a [string toupper [dict get $inner $other]]MOS"
            }
            lset elements $index $position ${output}_x
            dict incr found $side,$type
        }
    }

    # same cascodes on both outputs
    foreach {type kind} {p "PMOS cascode" n "NMOS cascode"} {
        foreach side {p n} {
            if {![dict exists $found $side,$type]} {
                error "cannot find the $kind on out$side to probe"
            }
        }
        if {[dict get $found p,$type] != [dict get $found n,$type]} {
            error "[dict get $found p,$type] ${kind}s on outp against [dict get $found n,$type] on outn"
        }
    }
    return $elements
}

# Break the common-mode loop at the gates of the CMFB sinks, the NMOS
# devices driven from the amplifier's CMFB net that sink a folding net.
proc netlist_break_cmfb {elements amplifier gate} {
    set cmfb ${amplifier}_cmfb
    netlist_require_nets $elements [list $cmfb]
    netlist_require_new $elements [list $gate] {}
    set found [dict create p 0 n 0]
    foreach device [netlist_mos $elements] {
        lassign $device index type drain device_gate source bulk
        if {$device_gate ne $cmfb} {
            continue
        }
        foreach side {p n} {
            if {"${amplifier}_fold$side" in [list $drain $source]} {
                if {$type ne "n"} {
                    error "[lindex $elements $index 0] sinks ${amplifier}_fold$side from $cmfb but is no NMOS"
                }
                lset elements $index 2 $gate
                dict incr found $side
            }
        }
    }
    if {[dict get $found p] == 0 || [dict get $found n] == 0} {
        error "cannot find the CMFB sinks on $cmfb to probe"
    }
    if {[dict get $found p] != [dict get $found n]} {
        error "[dict get $found p] CMFB sinks on ${amplifier}_foldp against [dict get $found n] on ${amplifier}_foldn"
    }
    return $elements
}

# Write one subcircuit, its elements and then any extra lines.
proc netlist_subckt {name ports elements {extra {}}} {
    set lines [list ".subckt $name [join $ports]"]
    foreach tokens $elements {
        lappend lines [join $tokens]
    }
    lappend lines {*}$extra ".ends $name"
    return [join $lines \n]
}

# Write a whole netlist, with the given subcircuits replaced.
# Replacements map a name to its elements and extra lines.
proc netlist_write {library {replacements {}}} {
    set blocks {}
    foreach entry [dict get $library order] {
        lassign $entry kind value
        if {$kind eq "line"} {
            lappend blocks $value
            continue
        }
        set cell [dict get $library cells $value]
        set elements [dict get $cell elements]
        set extra {}
        if {[dict exists $replacements $value]} {
            lassign [dict get $replacements $value] elements extra
        }
        lappend blocks [netlist_subckt $value [dict get $cell ports] $elements $extra]
    }
    return "[join $blocks \n]\n"
}
