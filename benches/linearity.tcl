# Charge-transfer linearity of the first integrator

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice coefficients linearity} {
    source [file join $root tcl $library.tcl]
}

set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set folder [bench_env SIGNOFF_DIR]
fconfigure stdout -buffering line

# steps: input level x and decision y, ordered so that U1 stays within 0.2 V
set steps {{0 -1} {-1 1} {1 -1} {-0.5 1} {0.5 -1} {0 1} {0.5 1} {-0.5 -1} {1 1} {-1 -1}}
set coefficient 0.25
set first_cycle 4
set period 390.625e-9

# One step a cycle, with no reset between steps, so the narrow reset switches
# play no part. U1 is read late in every phase 1, and a step is the difference
# of two reads.
set reads {}
for {set index 0} {$index <= [llength $steps]} {incr index} {
    set cycle [expr {$first_cycle + $index}]
    lappend reads [format "meas tran read%d find u1 at=%.6g" $index [expr {$cycle * $period + 185e-9}]]
    if {$index < [llength $steps]} {
        lappend reads [format "meas tran input%d find vin at=%.6g" $index [expr {$cycle * $period + 185e-9}]]
    }
}
set stop "[expr {$first_cycle + [llength $steps] + 0.5}]*period"

puts "linearity: [llength $steps] steps, one a cycle, x - y from -2 to 2"
set deck [file join $folder linearity.sp]
write_text $deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
    @SOURCES@ [step_sources $steps $first_cycle] @READS@ [join $reads \n] @STOP@ $stop] {* Elvos first-integrator charge transfer
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integ2.spice
.include @ROOT@/benches/supplies.sp
.param period=390.625n half={(vrefp-vrefn)/2} tstop={@STOP@}
.option method=gear reltol=1e-4 abstol=1e-11 cshunt=1e-15

* clock, high in phase 1 from the start of each period
.param clock_delay=0
.include @ROOT@/benches/clock.sp

* stepped input and decision, reset released before the first step
@SOURCES@

* first integrator, loaded by the second and both comparators
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias ibias vbp vcp vcn vbn vdd 0 bias
xinteg1 vinp vinn vrefp vrefn u1p u1n y1 y1b trim trim trim trim trim trim rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ1
xcomp1 u1p u1n p1 q1 q1b vdd 0 comparator
xinteg2 u1p u1n vrefp vrefn u2p u2n y1 y1b q2 q2b rst
+ vcmo vcmi vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integ2
xcomp2 u2p u2n p1 q2 q2b vdd 0 comparator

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

# Fit the steps of U1 against the input at the pins less the reference at the pins. The
# reference pins sit about 0.24 mV low through the bench's 10 ohm, which would
# read as a bend if the step were taken as x - y.
set full_scale [ngspice_figure $figures vref_pins]
set inputs {}
set outputs {}
for {set index 0} {$index < [llength $steps]} {incr index} {
    lassign [lindex $steps $index] x y
    set u [expr {[ngspice_figure $figures read[expr {$index + 1}]] - [ngspice_figure $figures read$index]}]
    lappend inputs [expr {[ngspice_figure $figures input$index] - $y * $full_scale}]
    lappend outputs $u
    puts [format "  step %d: x = %+.2f, y = %+d, change of u1 = %+.6f V" $index $x $y $u]
}
lassign [transfer_linearity $inputs $outputs $full_scale $coefficient] gain_error deviation
puts [format "vref_pins_v = %.6f" $full_scale]
puts [format "gain_error_pct = %.4f" $gain_error]
puts [format "deviation_ppm = %.1f" $deviation]
