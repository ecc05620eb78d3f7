# Charge-transfer linearity of the first integrator

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice coefficients linearity} {
    source [file join $root tcl $library.tcl]
}

set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set folder [bench_env SIGNOFF_DIR]
fconfigure stdout -buffering line

# steps: input level x and decision y, alternating in sign
set steps {{-1 1} {1 -1} {-0.5 1} {0.5 -1} {0 1} {0 -1} {0.5 1} {-0.5 -1} {1 1} {-1 -1}}
set coefficient 0.25
set first_cycle 4
set period 390.625e-9

# Each step takes two cycles: RST is released late in phase 1 of the first, the
# integrator integrates x - y in its phase 2, and U1 is read in phase 1 of the
# second, before RST clears it again. The input and the decision change in the
# phase 2 before each step, while RST holds the DAC off.
set vinp [list "0 {vcm+([lindex $steps 0 0])*half}"]
set vinn [list "0 {vcm-([lindex $steps 0 0])*half}"]
set y1 [list "0 {[expr {[lindex $steps 0 1] > 0 ? "vdd" : "0"}]}"]
set y1b [list "0 {[expr {[lindex $steps 0 1] > 0 ? "0" : "vdd"}]}"]
set rst [list "0 {vdd}"]
set reads {}
set previous [lindex $steps 0]
for {set index 0} {$index < [llength $steps]} {incr index} {
    lassign [lindex $steps $index] x y
    lassign $previous x0 y0
    set cycle [expr {$first_cycle + 2 * $index}]
    if {$index > 0} {
        set change "[expr {$cycle - 0.5}]*period"
        lappend vinp "{$change} {vcm+($x0)*half} {$change+1n} {vcm+($x)*half}"
        lappend vinn "{$change} {vcm-($x0)*half} {$change+1n} {vcm-($x)*half}"
        lappend y1 "{$change} {[expr {$y0 > 0 ? "vdd" : "0"}]} {$change+1n} {[expr {$y > 0 ? "vdd" : "0"}]}"
        lappend y1b "{$change} {[expr {$y0 > 0 ? "0" : "vdd"}]} {$change+1n} {[expr {$y > 0 ? "0" : "vdd"}]}"
    }
    lappend rst "{$cycle*period+150n} {vdd} {$cycle*period+151n} 0 {[expr {$cycle + 1}]*period+160n} 0 {[expr {$cycle + 1}]*period+161n} {vdd}"
    lappend reads [format "meas tran input%d find vin at=%.6g" $index [expr {$cycle * $period + 100e-9}]]
    lappend reads [format "meas tran step%d find u1 at=%.6g" $index [expr {($cycle + 1) * $period + 100e-9}]]
    set previous [list $x $y]
}
set stop "[expr {$first_cycle + 2 * [llength $steps]}]*period"

puts "linearity: [llength $steps] steps from reset, x - y from -2 to 2"
set deck [file join $folder linearity.sp]
write_text $deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
    @VINP@ [join $vinp] @VINN@ [join $vinn] @Y1@ [join $y1] @Y1B@ [join $y1b] @RST@ [join $rst] \
    @READS@ [join $reads \n] @STOP@ $stop] {* Elvos first-integrator charge transfer
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integ2.spice
.include @ROOT@/benches/supplies.sp
.param period=390.625n half={(vrefp-vrefn)/2} tstop={@STOP@}
.option method=gear reltol=1e-4 abstol=1e-11 cshunt=1e-15

* clock, high in phase 1 from the start of each period
.param clock_delay=0
.include @ROOT@/benches/clock.sp

* stepped input, decision and reset
vinpsrc inpsrc 0 pwl(@VINP@)
rinp inpsrc vinp 100
vinnsrc innsrc 0 pwl(@VINN@)
rinn innsrc vinn 100
vy1src y1src 0 pwl(@Y1@)
ry1 y1src y1 100
vy1bsrc y1bsrc 0 pwl(@Y1B@)
ry1b y1bsrc y1b 100
vrstsrc rstsrc 0 pwl(@RST@)
rrst rstsrc rst 100
rtrim trim 0 1k

* first integrator, loaded by the second and both comparators
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias ibias vbp vcp vcn vbn vdd 0 bias
xinteg1 vinp vinn vrefp vrefn u1p u1n y1 y1b trim trim trim trim trim trim rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ1
xcomp1 u1p u1n p2eb q1 q1b vdd 0 comparator
xinteg2 u1p u1n vrefp vrefn u2p u2n y1 y1b q2 q2b rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ2
xcomp2 u2p u2n p2eb q2 q2b vdd 0 comparator

.csparam tstop={tstop}

.control
save v(u1p) v(u1n) v(vrefp) v(vrefn) v(vinp) v(vinn)
tran 1n $&tstop 0 20n
let u1 = v(u1p) - v(u1n)
let vref = v(vrefp) - v(vrefn)
let vin = v(vinp) - v(vinn)
meas tran vref_pins avg vref
@READS@
meas tran reached find u1 at=$&tstop
.endc
.end
}]

ngspice_run $deck
set log [read_text [file join $folder linearity.log]]
set figures [ngspice_figures $log]

# a transient that stopped early leaves the last reads unsimulated
ngspice_figure $figures reached
if {![regexp {Note: Simulation executed} $log] || [regexp -nocase {tran simulation\(s\) aborted} $log]} {
    error "the transient did not reach its end"
}

# Fit U1 against the input at the pins less the reference at the pins. The
# reference pins sit about 0.24 mV low through the bench's 10 ohm, which would
# read as a bend if the step were taken as x - y.
set full_scale [ngspice_figure $figures vref_pins]
set inputs {}
set outputs {}
for {set index 0} {$index < [llength $steps]} {incr index} {
    lassign [lindex $steps $index] x y
    set u [ngspice_figure $figures step$index]
    lappend inputs [expr {[ngspice_figure $figures input$index] - $y * $full_scale}]
    lappend outputs $u
    puts [format "  step %d: x = %+.2f, y = %+d, u1 = %+.6f V" $index $x $y $u]
}
lassign [transfer_linearity $inputs $outputs $full_scale $coefficient] gain_error deviation
puts [format "vref_pins_v = %.6f" $full_scale]
puts [format "gain_error_pct = %.4f" $gain_error]
puts [format "deviation_ppm = %.1f" $deviation]
