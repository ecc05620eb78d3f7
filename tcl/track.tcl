# The whole modulator on a DC input, and its record

# Return the rows of a time-ordered table interpolated at the given times.
proc table_at {rows times} {
    set result {}
    set index 0
    set count [llength $rows]
    foreach time $times {
        while {$index < $count - 2 && [lindex $rows [expr {$index + 1}] 0] < $time} {
            incr index
        }
        set before [lindex $rows $index]
        set after [lindex $rows [expr {$index + 1}]]
        set start [lindex $before 0]
        set stop [lindex $after 0]
        if {$time < $start || $time > $stop || $stop <= $start} {
            error "no time points around [format %.4e $time] s"
        }
        set weight [expr {($time - $start) / ($stop - $start)}]
        set row {}
        foreach low [lrange $before 1 end] high [lrange $after 1 end] {
            lappend row [expr {$low + $weight * ($high - $low)}]
        }
        lappend result $row
    }
    return $result
}

# Run the whole modulator on a DC input of input_fs in units of full scale, with
# the reference behind ref_ohms, for settle_cycles cycles of settling and
# window_cycles more. Return a dict of the run's printed figures (figures), the combined
# output Y and Y1 at each whole period of the window (combined, stage1), and
# U1, U2, Y1 and Y2 in the middle of every phase 1 from the window on
# (u1, u2, y1, y2).
proc track_run {header netlist folder root input_fs settle_cycles window_cycles ref_ohms} {
    set period 390.625e-9
    set first_cycle 5
    set end_time [expr {($first_cycle + $settle_cycles + $window_cycles + 1) * $period}]

    # link the compiled combiner into the run folder
    set rtl [file join $root build elvos_combiner.vvp]
    if {![file exists $rtl]} {
        error "missing $rtl; run make build first"
    }
    file delete [file join $folder elvos_combiner.vvp]
    file link -symbolic [file join $folder elvos_combiner.vvp] $rtl

    puts "track: $settle_cycles cycles to settle, $window_cycles to average, x = $input_fs FS"
    set deck [file join $folder track.sp]
    write_text $deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @REF_OHMS@ $ref_ohms @INPUT@ $input_fs @PERIOD@ $period @FIRST@ $first_cycle \
        @SETTLE@ $settle_cycles @WINDOW@ $window_cycles] {* Elvos tracking
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integ2.spice
.include @ROOT@/spice/combiner_cosim.spice
.include @ROOT@/spice/elvos.spice
.include @ROOT@/benches/supplies.sp
.param rref=@REF_OHMS@
.param period=@PERIOD@
.param first={@FIRST@*period} tend={first+(@SETTLE@+@WINDOW@+1)*period}
.param vin={@INPUT@*(vrefp-vrefn)}
.option method=gear reltol=1e-4 abstol=1e-11 cshunt=1e-15

* clock, high in phase 1 from a quarter period, so Y is steady at whole periods
.param clock_delay={period/4}
.include @ROOT@/benches/clock.sp

* reset through power-up, released in phase 1 after four and a half cycles
vrstsrc rstsrc 0 pwl(0 {vdd} {4.5*period} {vdd} {4.5*period+1n} 0)
rrst rstsrc rst 100

* differential input about vcm through its source impedance
vinpsrc inpsrc 0 {vcm+vin/2}
rinp inpsrc vinp 100
vinnsrc innsrc 0 {vcm-vin/2}
rinn innsrc vinn 100

* trim code 0
rtrim trim 0 1k

xelvos vinp vinn vrefp vrefn ibias clk rst trim trim trim trim trim trim
+ y1 y2 vdd 0 elvos
cy1 y1 0 10f
cy2 y2 0 10f

.csparam first={first}
.csparam tend={tend}
.csparam period={period}
.csparam vin={vin}

.control
save v(y1) v(y2) v(vdd) v(vrefp) v(vrefn) v(ibias)
+ i(vmeas_vdd) i(vmeas_vrefp) i(vmeas_vrefn) i(vmeas_ibias)
+ v(xelvos.u1p) v(xelvos.u1n) v(xelvos.u2p) v(xelvos.u2n) v(xelvos.p1)
+ v(xelvos.xinteg1.topp) v(xelvos.xinteg1.topn) v(xelvos.xinteg2.topp) v(xelvos.xinteg2.topn)
* The run powers up from zero, because the co-simulated combiner and the latches
* make the operating point alternate between analog and event solutions.
tran $&period $&tend 0 20n uic

* power into the macro over the averaging window
let wstart = first + @SETTLE@*period
let power = v(vdd)*i(vmeas_vdd) + v(vrefp)*i(vmeas_vrefp) + v(vrefn)*i(vmeas_vrefn) + v(ibias)*i(vmeas_ibias)
let vref = v(vrefp) - v(vrefn)
meas tran power_w avg power from=$&wstart to=$&tend
let power_vdd = v(vdd)*i(vmeas_vdd)
let power_vrefp = v(vrefp)*i(vmeas_vrefp)
let power_vrefn = v(vrefn)*i(vmeas_vrefn)
let power_ibias = v(ibias)*i(vmeas_ibias)
meas tran power_vdd_w avg power_vdd from=$&wstart to=$&tend
meas tran power_vrefp_w avg power_vrefp from=$&wstart to=$&tend
meas tran power_vrefn_w avg power_vrefn from=$&wstart to=$&tend
meas tran power_ibias_w avg power_ibias from=$&wstart to=$&tend
meas tran vref_pins avg vref from=$&wstart to=$&tend
meas tran iref_p avg i(vmeas_vrefp) from=$&wstart to=$&tend
meas tran iref_n avg i(vmeas_vrefn) from=$&wstart to=$&tend

* lowest top plate of each sampling capacitor while the modulator converts
meas tran top1p_min min v(xelvos.xinteg1.topp) from=$&wstart to=$&tend
meas tran top1n_min min v(xelvos.xinteg1.topn) from=$&wstart to=$&tend
meas tran top2p_min min v(xelvos.xinteg2.topp) from=$&wstart to=$&tend
meas tran top2n_min min v(xelvos.xinteg2.topn) from=$&wstart to=$&tend
let vin_v = vin
print vin_v

* integrator outputs, decisions and phase 1 at every time point
* These are written before linearize, so the last time point shows where the run ended.
set wr_singlescale
let u1 = v(xelvos.u1p) - v(xelvos.u1n)
let u2 = v(xelvos.u2p) - v(xelvos.u2n)
wrdata stages.txt u1 u2 v(y1) v(y2) v(xelvos.p1)

* Y1 at every whole period, and every event of the combined output Y
linearize v(y1)
wrdata output.txt v(y1)
eprint xelvos.xcombiner.y2o_d xelvos.xcombiner.y1o_d xelvos.xcombiner.y0o_d > events.txt
.endc
.end
}]

    # A stop is a fault of the circuit or bench to be traced, so the run has no fallback.
    ngspice_run $deck {}
    set figures [ngspice_figures [read_text [file join $folder track.log]]]

    # check that the transient reached its end
    set stages [ngspice_table [file join $folder stages.txt]]
    set last_time [lindex $stages end 0]
    if {$last_time < $end_time * (1.0 - 1e-6)} {
        error [format "the transient stopped at %.4e s, before its end at %.4e s" $last_time $end_time]
    }

    # decode Y and Y1 at each whole period of the window
    # Y is read from the combiner's event nodes, as the last event at or before each
    # period, and Y1 from its pin.
    set threshold [expr {[bench_env SIGNOFF_VDD] / 2.0}]
    set window_times {}
    for {set cycle [expr {$first_cycle + $settle_cycles}]} {$cycle < $first_cycle + $settle_cycles + $window_cycles} {incr cycle} {
        lappend window_times [expr {$cycle * $period}]
    }
    set events [event_table [file join $folder events.txt] \
        {xelvos.xcombiner.y2o_d xelvos.xcombiner.y1o_d xelvos.xcombiner.y0o_d}]
    set combined {}
    foreach levels [event_levels $events $window_times] {
        lappend combined [combined_value {*}$levels 0.5]
    }
    set stage1 {}
    foreach row [table_at [ngspice_table [file join $folder output.txt]] $window_times] {
        lappend stage1 [expr {[lindex $row 0] > $threshold ? 1 : -1}]
    }
    if {[llength $combined] != $window_cycles || [llength $stage1] != $window_cycles} {
        error "read [llength $combined] samples of Y and [llength $stage1] of Y1, expected $window_cycles"
    }

    # sample both stages in the middle of every phase 1 from the window on
    # The integrators hold in phase 1 and both comparators decide as it starts, so
    # U1, U2, Y1 and Y2 read there belong to the same cycle. U is read p minus n, and
    # a pin above half the supply is +1, as in the combiner. With these signs the
    # circuit follows the model as written: each comparator gives +1 for a positive U,
    # a +1 decision lowers its own stage and U2, and integ2 takes U1 without inversion.
    set times {}
    for {set cycle [expr {$first_cycle + $settle_cycles}]} {($cycle + 0.5) * $period < $end_time} {incr cycle} {
        lappend times [expr {($cycle + 0.5) * $period}]
    }
    set u1 {}
    set u2 {}
    set y1 {}
    set y2 {}
    foreach row [table_at $stages $times] time $times {
        lassign $row u1_now u2_now y1_level y2_level phase1
        if {$phase1 < $threshold} {
            error [format "the sample at %.4e s is not in phase 1" $time]
        }
        lappend u1 $u1_now
        lappend u2 $u2_now
        lappend y1 [expr {$y1_level > $threshold ? 1 : -1}]
        lappend y2 [expr {$y2_level > $threshold ? 1 : -1}]
    }
    return [dict create figures $figures combined $combined stage1 $stage1 \
        u1 $u1 u2 $u2 y1 $y1 y2 $y2]
}
