# First-integrator input offset, before and after the trim search

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice ngspice_pipe sinc2 trim_search offset} {
    source [file join $root tcl $library.tcl]
}

# The offset is a drift of about 0.1 mV over two cycles, so a session keeps the
# gear method and its tolerances: on the same sample at typical the trapezoidal
# method read 0.25 mV away from the gear method, and a gmin of 1e-10 S leaks
# 40 pA at every node. A session that stops with "timestep too small" at a clock
# edge is restarted from reset with a smaller largest time step, which changes
# only the sequence of steps; one that stops with every step fails the sample.
# Each restart also halves the step of the transient that finds the operating
# point: seed 17 at typical failed that search ("Transient op failed", trouble
# with node vdd_bench) with a step of 100 ns and with every largest step, and
# found it with 50 ns and 25 ns, where U1 at the first read came within 1 uV of
# each other. Each item is the largest step and the search's step.
set session_steps {{20n 100n} {13n 50n} {7n 25n}}

set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set folder [bench_env SIGNOFF_DIR]
fconfigure stdout -buffering line

# measurement: inputs at common mode, DAC alternating, U1 read in phase 1
# Every measurement on one header runs in one transient, window after window from
# a single reset. Windows are an even number of cycles because the DAC alternates.
# Two cycles repeat within 0.005 mV, ten times finer than the trim needs.
# Four cycles of settling after reset. With the reference gating of the
# integrator redrawn, one cycle left the first window of seeds 5 and 13 at
# typical 0.076 and 0.060 mV above its value after four cycles, so the code-0
# window read after the trim step's code-8 window differed from the first by
# 0.098 and 0.082 mV and failed the 0.05 mV repeat check; two cycles still
# left seed 5 0.044 mV high. With four cycles the two repeat within 0.012 and
# 0.027 mV. The slow part of the settling after reset was not traced further.
set coefficient 0.25
set period 390.625e-9
set settle_cycles 4
set window_cycles 2
set most_windows 12
set step_limits_mv {0.3 0.5}
set trim_step_span 8
set repeat_limit_mv 0.05

# Write a header for the typical corner with the same seed and statistical sections.
proc typical_header {header path} {
    set text [read_text $header]
    set text [regsub -all {\mmos_(ss|ff|sf|fs)} $text mos_tt]
    set text [regsub -all {\mres_(bcs|wcs)} $text res_typ]
    set text [regsub -all {\mcap_(bcs|wcs)} $text cap_typ]
    set text [regsub -all {\mhbt_(bcs|wcs)} $text hbt_typ]
    set text [regsub -all {\mdio_(ss|ff)\M} $text dio_tt]
    set text [regsub -all -line {^\.temp .*$} $text ".temp 27"]
    set text [regsub -all -line {^\.param vdd=.*$} $text ".param vdd=1.2"]
    if {![regexp -line {^\.option seed=} $text]} {
        error "the header $header has no seed"
    }
    write_text $path $text
    return $path
}

# Return the supply of a header, which sets the TRIM pin level.
proc header_supply {header} {
    if {![regexp -line {^\.param vdd=(\S+)\s*$} [read_text $header] -> vdd] || ![string is double -strict $vdd]} {
        error "the header $header sets no numeric vdd"
    }
    return $vdd
}

# Write the deck of one session, with TRIM at code 0.
proc session_deck {header name} {
    global folder netlist root period
    set deck [file join $folder $name.sp]
    write_text $deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @PERIOD@ $period] {* Elvos first-integrator offset, one transient
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integ2.spice
.include @ROOT@/benches/supplies.sp
.param period=@PERIOD@
.param release={0.5*period}
.option method=gear reltol=1e-4 abstol=1e-11 cshunt=1e-15

* clock, high in phase 1 from a quarter period
.param clock_delay={period/4}
.include @ROOT@/benches/clock.sp

* reset, released in phase 1
vrstsrc rstsrc 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rrst rstsrc rst 100

* inputs at common mode
vinpsrc inpsrc 0 {vcm}
rinp inpsrc vinp 100
vinnsrc innsrc 0 {vcm}
rinn innsrc vinn 100

* decisions alternate every cycle, changing in phase 1
vy1src y1src 0 pulse(0 {vdd} {period/2} 1n 1n {period-1n} {2*period})
ry1 y1src y1 100
vy1bsrc y1bsrc 0 pulse({vdd} 0 {period/2} 1n 1n {period-1n} {2*period})
ry1b y1bsrc y1b 100

* second stage's decision held
vy2src y2src 0 {vdd}
ry2 y2src y2 100
vy2bsrc y2bsrc 0 0
ry2b y2bsrc y2b 100

* trim code, altered between windows
* Each pin is driven through 1 kOhm into 1 pF, so a new code arrives on a 1 ns edge.
vtrim0 trimsrc0 0 0
rtrim0 trimsrc0 trim0 1k
ctrim0 trim0 0 1p
vtrim1 trimsrc1 0 0
rtrim1 trimsrc1 trim1 1k
ctrim1 trim1 0 1p
vtrim2 trimsrc2 0 0
rtrim2 trimsrc2 trim2 1k
ctrim2 trim2 0 1p
vtrim3 trimsrc3 0 0
rtrim3 trimsrc3 trim3 1k
ctrim3 trim3 0 1p
vtrim4 trimsrc4 0 0
rtrim4 trimsrc4 trim4 1k
ctrim4 trim4 0 1p
vtrim5 trimsrc5 0 0
rtrim5 trimsrc5 trim5 1k
ctrim5 trim5 0 1p

* first integrator, loaded by the second and its comparator
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias ibias vbp vcp vcn vbn vdd 0 bias
xinteg1 vinp vinn vrefp vrefn u1p u1n y1 y1b trim0 trim1 trim2 trim3 trim4 trim5 rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ1
xcomp1 u1p u1n p1 q1 q1b vdd 0 comparator
xinteg2 u1p u1n vrefp vrefn u2p u2n y1 y1b y2 y2b rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ2

* The comparator's outputs carry what Y1 and Y1B drive in the macro, since the
* bench drives the DAC from its own sources: the wire estimates of the top
* level and the gates of both integrators' DAC gating, 4.6 um of pmos and
* 2.4 um of nmos a side. Left unloaded, the latch resolved seed 2 at balance
* with edges of 30 V/ns and stopped with "timestep too small" at a CLK edge.
xwq1 q1 0 cparasitic c=23f
xwq1b q1b 0 cparasitic c=15f
xgq1p vdd q1 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ad=1.56p as=1.56p pd=9.88u ps=9.88u
xgq1n 0 q1 0 0 sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u
xgq1bp vdd q1b vdd vdd sg13_lv_pmos w=4.6u l=0.13u ad=1.56p as=1.56p pd=9.88u ps=9.88u
xgq1bn 0 q1b 0 0 sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u
.end
}]
    return $deck
}

# Time of a read, counted in windows after the settling cycles.
# Reads fall a quarter period after a rising clock edge, in mid phase 1, where the
# DAC pulse sources already place a time point.
proc read_time {window} {
    global period settle_cycles window_cycles
    return [expr {(0.5 + $settle_cycles + $window * $window_cycles) * $period}]
}

# Start a session on a header: release reset, let integ1 settle and read U1.
proc session_start {name header max_step op_step} {
    global most_windows session
    array unset session $name,*
    set session($name,supply) [header_supply $header]
    set session($name,code) 0
    set session($name,window) 0
    set session($name,measured) [dict create]
    set session($name,history) {}
    set stop [expr {[read_time $most_windows] + 10e-9}]
    set channel [pipe_open [session_deck $header $name] "tran 1n $stop 0 $max_step"]
    set session($name,channel) $channel

    # Find the operating point by a transient alone, with the supplies ramped from
    # zero over 2 us as at power-up. Source stepping can settle on a state with U1
    # at the rail, from which the CMFB needs many cycles to recover, and with the
    # supplies stepped the first time point failed for one sample of 20 at typical.
    pipe_command $channel [list "save v(u1p) v(u1n)" "optran 0 0 0 $op_step 10u 2u"]

    # first read after settling
    set time [read_time 0]
    pipe_advance $channel $time
    set session($name,u1) [u1_at $channel $time]
}

# Read the first integrator's differential output at a time.
proc u1_at {channel time} {
    lassign [pipe_read $channel $time {v(u1p) v(u1n)}] positive negative
    return [expr {$positive - $negative}]
}

# Hold TRIM at a code for one window and return the offset in mV.
# The array switches in phase 2, so a code set just after the read in phase 1
# acts on every integration of the window. A code already measured in this
# session is not measured again.
proc window_offset {name code {again 0}} {
    global session coefficient window_cycles
    if {!$again && [dict exists $session($name,measured) $code]} {
        set offset [dict get $session($name,measured) $code]
        puts [format "  %s: code %d, offset %.4f mV, measured earlier in this run" $name $code $offset]
        return $offset
    }
    set channel $session($name,channel)

    # set the code
    if {$code != $session($name,code)} {
        set bit 0
        foreach level [trim_bits $code] {
            pipe_alter $channel vtrim$bit [expr {$level * $session($name,supply)}]
            incr bit
        }
        set session($name,code) $code
    }

    # integrate for one window
    set window [incr session($name,window)]
    set time [read_time $window]
    pipe_advance $channel $time
    set u1 [u1_at $channel $time]
    set offset [offset_from_drift $session($name,u1) $u1 $window_cycles $coefficient]
    set session($name,u1) $u1

    puts [format "  %s: window %d, code %d, offset %.4f mV" $name $window $code $offset]
    dict set session($name,measured) $code $offset
    lappend session($name,history) [list $code $offset]
    return $offset
}

# Report what a session cost.
proc session_usage {name} {
    global session
    lassign [pipe_usage $session($name,channel)] accepted rejected
    puts [format "  %s: %d windows, %d time points accepted and %d rejected" \
        $name $session($name,window) $accepted $rejected]
}

# Run a script on a fresh session of a header and close it.
# A session that stops with "timestep too small" is restarted from reset with the
# next smaller steps, and the script runs again from its start.
proc with_session {name header script} {
    global session_steps
    foreach steps $session_steps {
        lassign $steps max_step op_step
        if {$steps ne [lindex $session_steps 0]} {
            puts "  $name: timestep too small, restart from reset with largest step $max_step and operating-point step $op_step"
        }
        set status [catch {
            session_start $name $header $max_step $op_step
            uplevel 1 $script
            session_usage $name
        } result options]
        catch {pipe_close $::session($name,channel)}
        if {$status == 0} {
            return $result
        }
        if {[dict get $options -errorcode] ne {NGSPICE TIMESTEP}} {
            return -options $options $result
        }
        puts "  $name: $result"
    }
    error "ngspice stopped with timestep too small in every session on $header"
}

# Trim step in mV, averaged over at least eight codes from the first window (code 0).
# A code that did not take effect mid-run reads as a step of zero. Neighbouring
# codes are not enough: on seed 2 the step from 0 to -1, where every bit of the
# array switches, read 0.29 mV against 0.44 mV on average (the cause of that
# difference was not traced). When the search stayed within seven codes of 0,
# one more window is measured eight codes away.
proc trim_step {name} {
    global session step_limits_mv trim_step_span
    lassign [lindex $session($name,history) 0] first_code first_offset
    if {$first_code ne "0"} {
        error "the search in $name did not start at code 0"
    }
    set far_code 0
    foreach entry $session($name,history) {
        if {abs([lindex $entry 0]) > abs($far_code)} {
            set far_code [lindex $entry 0]
        }
    }
    if {abs($far_code) < $trim_step_span} {
        set far_code [expr {$far_code < 0 ? -$trim_step_span : $trim_step_span}]
        window_offset $name $far_code
    }
    set far_offset [dict get $session($name,measured) $far_code]
    set step [expr {($far_offset - $first_offset) / $far_code}]
    puts [format "trim_step_mv = %.4f" $step]
    lassign $step_limits_mv lowest highest
    if {$step < $lowest || $step > $highest} {
        error [format "the trim step read %.4f mV between codes 0 and %d, outside %s to %s mV" \
            $step $far_code $lowest $highest]
    }
    return $step
}

# Measure a code once more and check that the two windows agree.
proc repeat_offset {name code} {
    global session repeat_limit_mv
    set first [dict get $session($name,measured) $code]
    set second [window_offset $name $code 1]
    set difference [expr {abs($second - $first)}]
    puts [format "repeat_mv = %.4f" $difference]
    if {$difference > $repeat_limit_mv} {
        error [format "two windows at code %d read %.4f and %.4f mV, more than %s mV apart" \
            $code $first $second $repeat_limit_mv]
    }
    return $second
}

puts "offset: corner $env(SIGNOFF_CORNER), seed $env(SIGNOFF_SEED), $window_cycles cycles a window"
set typical [typical_header $header [file join $folder typical.spice]]

# At the typical corner the two headers are the same text, so one session does it all.
if {[read_text $typical] eq [read_text $header]} {
    with_session typical $typical {
        set before [window_offset typical 0]
        lassign [trim_search [list window_offset typical]] code residue
        trim_step typical
        set after [repeat_offset typical $code]
    }
} else {
    # trim search at typical with the same seed
    # The trim step and the repeat of the chosen code are left to the typical
    # corner's own sample of this seed, which runs the same search on the same
    # header, to save a window here.
    with_session typical $typical {
        lassign [trim_search [list window_offset typical]] code residue
    }

    # offset at the corner, untrimmed and then with the code held
    with_session corner $header {
        set before [window_offset corner 0]
        set after [window_offset corner $code]
    }
}

puts [format "trim_code = %d" $code]
puts [format "typical_residue_mv = %.4f" $residue]
puts [format "before_trim_mv = %.4f" [expr {abs($before)}]]
puts [format "before_trim_signed_mv = %.4f" $before]
puts [format "after_trim_mv = %.4f" [expr {abs($after)}]]
