Elvos datasheet
===============

Elvos is a second-order switched-capacitor delta-sigma modulator hard macro on
IHP SG13G2, built on sg13_lv devices. It converts a differential voltage of up
to ±0.8 V into a three-bit output stream at the clock rate of 2.56 MHz. With a
signal band of 10 kHz the oversampling ratio is 128, and the target is 78 dB
SNDR in that band. The macro contains no decimation filter, so you must supply
one.

Two single-bit first-order stages form a 1-1 cascade. The first stage
integrates the input against its one-bit DAC and produces the bitstream
Y1. The second stage integrates the first stage's output, so it quantizes the
first stage's error and produces Y2. The combiner forms

.. math::

   Y = z^{-1} Y_1 + (1 - z^{-1}) Y_2 = z^{-2} X + (1 - z^{-1})^2 E_2

in which the first stage's quantization error cancels and only the second
stage's error E2 remains, shaped to second order. Y takes the values −3, −1, +1
and +3 while the macro converts. Its mean equals the input in units of full
scale, x = (VINP − VINN)/(VREFP − VREFN), so a DC input can be read as the
weighted mean of Y times the full scale.

The cancellation holds when the analog coefficients match the digital ones,
that is when k = c·a/d is one. The first stage has a = 0.25 (Cs1 = 2 pF against
Ci1 = 8 pF) and the second stage c = 0.8 and ca = d = 0.2, each as an integer
count of one capacitor unit. The residual \|k − 1\| is listed under
Characteristics.

Block diagram
-------------

::

                  TRIM[5:0]
                      │
                      ▼
   VINP, VINN ───► integ1 ──U1──┬──► comp1 ──Y1──┬────────────────────────────┬───► Y1
    (Cs1 2 pF)    a = 0.25      │                │                            ▼
                      ▲         │                │                        combiner ───► Y[2:0]
                      └── DAC ◄─┼────────────────┤                            ▲
                                │                ▼                            │
                                └───────────► integ2 ──U2──► comp2 ──Y2───────┼───► Y2
                                       c = 0.8, ca = d = 0.2                  │
                                                 ▲                            │
                                                 └─────────────────── DAC ◄───┘

   CLK ──► clkgen ──► phases    IBIAS ──► bias    VREFP, VREFN ──► ladder ──► taps

The ladder is a string of eight 10 kΩ rppd steps across the reference. Its
taps set the output common mode VCMO (0.6 V), the summing-node level VCMI
(0.4 V) and the two levels of the trim array.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - Pin
     - Direction
     - Level
     - Description
   * - VDD, VSS
     - supply
     - 1.14 V to 1.26 V
     - Supply and ground of the analog core and the combiner.
   * - VINP, VINN
     - analog in
     - 0.2 V to 1.0 V, common mode 0.6 V
     - Differential input, ±0.8 V at full scale. Each side is sampled on
       Cs1 (2 pF) while CLK is high.
   * - VREFP, VREFN
     - analog in
     - 1.0 V and 0.2 V
     - Reference. VREFP − VREFN at the pins is the full scale.
   * - IBIAS
     - analog in
     - 10 µA into the pin
     - Bias current, sunk by the macro to VSS through NMOS diodes.
   * - CLK
     - digital in
     - CMOS, VDD
     - 2.56 MHz, 50 % duty. High is phase 1 (sample), low is phase 2
       (integrate).
   * - RST
     - digital in
     - CMOS, VDD, active high
     - Shorts both integrating capacitors and clears the combiner.
   * - TRIM[5:0]
     - digital in
     - CMOS, VDD, static
     - Offset trim code, two's complement, 0.4 mV per LSB.
   * - Y1, Y2
     - digital out
     - CMOS, VDD
     - Stage bitstreams, 1 for a +1 decision. They change when the
       comparators decide at the start of phase 1 and hold through phase 2.
   * - Y[2:0]
     - digital out
     - CMOS, VDD
     - Combined output, two's complement, −3 to +3. Registered at the start
       of phase 2, so it is steady while CLK is high.

Y[2:0] is produced by the combiner, which is standard-cell logic placed beside
the analog core, while Y1 and Y2 come straight from the comparators. In the
SPICE view of the macro the combiner runs as a co-simulation of its
SystemVerilog source, and Y[2:0] exists only on its event nodes, so the
subcircuit has no analog pins for it.

Y is 0 while RST is asserted and for two clock periods after RST falls,
because the release of RST reaches the combiner through two flip-flops. The
first sample after that is Y2 alone.

Operating conditions
--------------------

The transistor-level benches drive the macro from the sources in the last
column, and the figures under Characteristics hold for those sources.

.. list-table::
   :header-rows: 1
   :widths: 26 24 50

   * - Parameter
     - Value
     - Bench source
   * - Supply VDD
     - 1.14 V to 1.26 V
     - 1 Ω, 100 nF decoupling with 50 mΩ series resistance
   * - Temperature
     - 0 °C to 70 °C
     - 27 °C at typical, 0 °C and 70 °C at the other corners
   * - VREFP, VREFN
     - 1.0 V, 0.2 V, source impedance at most 10 Ω with its decoupling
     - 10 Ω each, 100 nF decoupling at the pins with 50 mΩ series resistance
   * - Input common mode
     - 0.6 V
     - 100 Ω on each input
   * - IBIAS
     - 10 µA sunk
     - current source with 10 MΩ in parallel
   * - CLK
     - 2.56 MHz, 50 % duty
     - 2 ns edges through 50 Ω
   * - RST
     - asserted at power-up, released while CLK is high
     - 100 Ω, released 4.5 cycles after power-up in the tracking run
   * - TRIM[5:0]
     - static CMOS levels
     - 1 kΩ

The reference current flows through the source impedance and lowers the full
scale at the pins. The mean of Y follows VREFP − VREFN at the pins, which is
why the source impedance is limited.

Discard the first 16 output samples after RST falls or after power-up. The
tracking rows start their record there, and start-up took at most 9 cycles at
the three corners and 11 cycles at the crossings of the ranges (see
Characteristics).

Characteristics
---------------

The figures are given at three corners as typical / slow / fast:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - typical
     - tt
     - 1.20 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 0 °C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - 70 °C
     - bcs

"Extracted" means that the first integrator is its extracted layout
(capacitance only) and the other blocks are schematics. "Schematic" means that
every block is a schematic with junction areas and estimated wire loads. A
project row is a limit that the design sets for itself, beyond the
specification's. The runs were made with one ngspice thread each.
The sign-off table is the table of figures that ``signoff run`` prints and
writes to its report.

.. list-table::
   :header-rows: 1
   :widths: 22 13 22 13 30

   * - Characteristic
     - Limit
     - Typical / slow / fast
     - Source
     - Run
   * - Tracking of a −6 dBFS DC input, sinc² mean of Y over 128 cycles after 16
     - ≤ 1 % FS at typical
     - 0.0255 % FS
     - extracted
     - ``track``, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25
   * - Tracking at every corner
     - ≤ 1.5 % FS
     - 0.0255 / 0.0226 / 0.0255 % FS
     - extracted
     - ``track``, as above
   * - Cancellation ratio, \|k − 1\| with k = c·a/d (project row)
     - ≤ 0.5 %
     - 0.092 / 0.109 / 0.093 %
     - extracted
     - ``track``, as above
   * - Stage coefficients a, c, ca, d (design 0.25, 0.8, 0.2, 0.2)
     - reported
     - 0.24984, 0.79936, 0.19987, 0.19989 at typical
     - extracted
     - ``track``, as above
   * - Lowest top plate of either integrator while converting (project row)
     - ≥ −0.1 V
     - 0.169 / 0.152 / 0.172 V
     - extracted
     - ``track``, as above
   * - Power, all four pins
     - ≤ 360 µW at typical
     - 296.7 / 281.8 / 311.0 µW
     - extracted
     - ``track``, as above
   * - Agreement of the model's weighted DC tracking with the transistors'
     - ≤ 0.5 % FS
     - 0.0000 / 0.0481 / 0.0000 % FS
     - model against extracted
     - ``track``, as above
   * - Tracking with 20 Ω on each reference pin
     - reported
     - 0.0011 % FS at typical over 100 cycles, with 0.7988 V at the pins
     - extracted
     - ``make track-doubled``, 2026-12-23, before the reference gating
   * - Input offset after trim, worst of 20 seeds
     - ≤ 0.5 mV
     - 0.209 / 0.226 / 0.417 mV over all 60 samples
     - extracted
     - ``offset``, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25
   * - Input offset before trim, worst of 20 seeds
     - reported
     - 2.851 / 2.951 / 2.668 mV
     - extracted
     - ``offset``, as above
   * - Trim step over eight codes at typical
     - 0.3 mV to 0.5 mV (bench check)
     - 0.432 mV to 0.442 mV
     - extracted
     - ``offset``, as above
   * - Settling of the first integrator to 0.1 % on its largest step
     - ≤ 150 ns
     - 95.8 / 134.2 / 88.5 ns
     - extracted, DRC and LVS clean
     - ``settle``, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25, and the integ1 configuration in the same run
   * - Lowest summing node or top plate on that step (project row)
     - ≥ 0 V
     - 0.098 / 0.086 / 0.100 V
     - extracted
     - ``settle``, as above
   * - First-stage coefficient error (project row)
     - ≤ 0.2 %
     - 0.060 / 0.185 / 0.054 %
     - extracted
     - ``settle``, as above
   * - Least gap from a reference switch turning off to p1e rising (project row)
     - ≥ 1 ns
     - 3.00 / 3.89 / 2.67 ns
     - extracted
     - ``phases``, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25
   * - Least gap from p1 falling to a reference switch turning on (project row)
     - ≥ 1 ns
     - 3.49 / 4.60 / 3.01 ns
     - extracted
     - ``phases``, as above
   * - Least margin from a change of Y1 or Y2 to a reference switch on (project row)
     - ≥ 1 ns
     - 3.74 / 5.00 / 3.19 ns
     - extracted
     - ``phases``, as above
   * - Reference gates beyond the rails, most
     - reported
     - 15.8 / 18.5 / 17.0 mV
     - extracted
     - ``phases``, as above
   * - Phase margin of the first integrator, worse phase
     - ≥ 60°
     - 88.3 / 87.9 / 84.7°
     - extracted
     - ``stab1``, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25
   * - CMFB phase margin of the first integrator
     - ≥ 45°
     - 86.4 / 82.6 / 89.0°
     - extracted
     - ``stab1``, as above
   * - ota1 gain at balance, and at ±0.30 V output
     - reported
     - 72.4 / 69.3 / 73.2 dB, and 68.9 / 60.2 / 70.8 dB
     - extracted
     - ``stab1``, as above
   * - Phase margin of the second integrator, worse phase
     - ≥ 60°
     - 81.8 / 81.9 / 79.4°
     - schematic
     - ``stab2``, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25
   * - CMFB phase margin of the second integrator
     - ≥ 45°
     - 79.9 / 84.0 / 77.4°
     - schematic
     - ``stab2``, as above
   * - ota2 gain at balance, and at ±0.32 V output
     - 60 dB design target, reported
     - 71.5 / 69.2 / 71.9 dB, and 67.3 / 62.0 / 69.0 dB
     - schematic
     - ``stab2``, as above
   * - Start-up, cycles after the supply is up
     - ≤ 16
     - 6 / 7 cycles; no figure at fast, where the deck stops (see Rows not met)
     - extracted
     - ``startup``, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25
   * - Stage-1 charge transfer at typical, no mismatch
     - reported
     - input gain −0.0336 % from a·FS; the jumps into phase 1 fitted within 31.8 ppm of a·FS
     - extracted
     - transfer deck of the ``track`` bench's model block, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25
   * - SNDR at −6 dBFS in 10 kHz, worst of 20 seeds
     - ≥ 78 dB
     - 80.64 / 80.35 / 80.34 dB over the 55 samples that gave a value; five gave none (see Rows not met)
     - model
     - ``model``, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25
   * - The same SNDR, stretch goal
     - ≥ 84 dB, gates nothing
     - 80.34 dB to 83.05 dB over the same 55 samples, missed
     - model
     - ``model``, as above
   * - Combiner bench around the model, mismatched outputs
     - 0
     - 0 of 35898
     - logic simulation
     - ``logic``, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25
   * - Combiner reset test in Icarus, unknown output bits
     - 0
     - 0
     - logic simulation
     - ``logic``, as above
   * - Combiner through the stock OpenROAD flow, routing and DRC violations
     - 0
     - 0
     - standard-cell layout
     - ``flow``, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25
   * - Worst slack at the slow corner, 5 % derate
     - ≥ 0 ns
     - 0.323 ns
     - standard-cell layout
     - ``flow``, as above
   * - Worst slack at the fast corner, 5 % derate
     - ≥ 0 ns
     - 0.106 ns
     - standard-cell layout
     - ``flow``, as above

Two rows are not met: the model's SNDR, where five of the 60 samples give no
value, and the start-up at fast, where the deck stops. Both are described
under Rows not met, with the stretch SNDR.

The shortest bench of each block was also run at the crossings of the ranges
that the corners do not cover (ss at 70 °C and 1.14 V, ff at 0 °C and 1.26 V,
ff at 70 °C and 1.14 V, and each process with the other passives), with the
first integrator extracted (``make crossings``, 2026-12-23). Every figure that
run gave meets its row. That run predates the reference gating, the hold of
the reference gates and the comparators' clock of 2026-12-24, and the
crossings have not been run on the present circuit. Note that at 70 °C and 1.14 V both OTAs keep only 54 dB
to 58 dB of gain at their largest swing. That is above the 52 dB that the 78 dB
SNDR row needs from the first stage and below the 66 dB that the stretch goal
assumes.

Power by pin
------------

The power counts the four pins that deliver power into the macro (VDD, VREFP,
VREFN and IBIAS). It is the mean over the tracking run's averaging window while
the macro converts a −6 dBFS DC input, with the first integrator extracted
(``track``, clean-clone ``.ci/run`` of 29cfbe8, 2026-12-25). The tracking run
prints the split by pin and the reference currents under the names below, at
every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Pin or current
     - Printed as
     - Typical / slow / fast
   * - VDD
     - ``power_vdd_uw``
     - 278.9 / 263.4 / 293.8 µW
   * - VREFP
     - ``power_vrefp_uw``
     - 12.58 / 11.90 / 13.40 µW
   * - VREFN
     - ``power_vrefn_uw``
     - −2.52 / −2.38 / −2.69 µW
   * - IBIAS
     - ``power_ibias_uw``
     - 7.76 / 8.96 / 6.46 µW
   * - Total
     - ``power_uw``
     - 296.7 / 281.8 / 311.0 µW
   * - Current into VREFP
     - ``iref_p_ua``
     - 12.58 / 11.90 / 13.40 µA
   * - Current into VREFN
     - ``iref_n_ua``
     - −12.60 / −11.91 / −13.43 µA

The reference current is mostly the ladder's, which draws 10 µA by design
(0.8 V across eight 10 kΩ steps), and the rest is the DAC charge, about
2.6 µA through each reference pin at typical. Your reference must deliver this
current within the source impedance given under Operating conditions.

Noise
-----

The in-band noise at −6 dBFS, split by source, comes from the model bench for
seed 1 at typical with the first integrator extracted (``signoff sim`` of the
model bench, ``--corner tt --samples 2``, 2026-12-24, at 1af2b00). Each
source's term is the model's in-band noise with that source alone on, less the
run with every source off; quantization is the run with every source off and
an ideal first stage, and the leak of stage 1 is what the sample's own
coefficients add to it. Every noise figure of a clocked circuit here is an
estimate from ``.noise`` of each integrator held in phase 2, because ngspice
has no periodic noise analysis. Sources interact through the quantizer and each
term carries the record's spread of a few 1e-11 V², so a small term can read
negative, and the terms add up to 75 % of the whole run's noise.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Source, in-band at −6 dBFS
     - V² at the input
     - Share of the sum
   * - kT/C of stage 1 (estimate)
     - 1.29e-11
     - 3.0 %
   * - kT/C of stage 2 (estimate)
     - −1.11e-11
     - −2.6 %
   * - ota1 white noise (estimate)
     - 4.11e-11
     - 9.4 %
   * - ota1 flicker noise (estimate)
     - 2.47e-10
     - 56.5 %
   * - ota2 white noise (estimate)
     - 8.44e-12
     - 1.9 %
   * - ota2 flicker noise (estimate)
     - 3.01e-12
     - 0.7 %
   * - Summing-node current (estimate)
     - −2.58e-11
     - −5.9 %
   * - Quantization
     - 1.12e-10
     - 25.6 %
   * - Leak of stage 1
     - 4.94e-11
     - 11.3 %
   * - Sum
     - 4.36e-10
     -
   * - Whole run, SNDR 81.40 dB
     - 5.81e-10
     -

ota1's flicker noise is the largest term: 2.47e-10 V² in band, ten times the
2.5e-11 V² that the architecture's noise budget allows it. It holds the
model's SNDR near 80 to 83 dB against the 84 dB stretch goal.

Offset trim
-----------

The input offset of the first integrator is trimmed by a signed six-bit
capacitor array on its summing nodes. The code is found once, at typical
conditions (1.20 V, 27 °C), and held at every other supply and temperature.
The macro stores no code, so you must drive TRIM[5:0] with the stored code
whenever the macro converts.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Code
     - TRIM[5:0]
     - Nominal shift of the offset
   * - −32
     - 100000
     - −12.8 mV
   * - −1
     - 111111
     - −0.4 mV
   * - 0
     - 000000
     - 0
   * - +1
     - 000001
     - +0.4 mV
   * - +31
     - 011111
     - +12.4 mV

TRIM5 carries the weight −32. The nominal step is 0.4 mV, and the extracted
first integrator reads 0.432 mV to 0.442 mV a step at typical, so the real
range is about 10 % wider than the nominal one. The offset before trim stays
below 3 mV over 20 seeds (see Characteristics), well inside the range.

Measuring the offset on a tester
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A tester sees only the outputs, so it reads the offset from Y:

1. Set the code under test on TRIM[5:0] and tie both inputs to the common mode
   (0.6 V).
2. Assert RST, and release it while CLK is high.
3. Skip 16 cycles, then record Y over at least 512 cycles, which resolves
   0.05 mV on the ideal cascade (0.037 mV worst over offsets of ±2.2 mV). The
   run on the transistors that checks this has not come through yet.
4. Take the sinc² (triangular) weighted mean of the record, in which sample k
   of N carries the weight min(k + 1, N − k).
5. Multiply it by the full scale VREFP − VREFN at the pins. The result is the
   offset, in volts, at that code.

``offset_from_output`` in ``tcl/offset.tcl`` does steps 4 and 5 and returns
millivolts. Note that the testbenches measure the offset differently, from
the drift of the first integrator's output; the run that compares the two
measurements is built, and its first records stopped in ngspice before their
end.

The search
~~~~~~~~~~

``trim_search`` in ``tcl/trim_search.tcl`` finds the code. It takes the
measurement as a command prefix that returns the offset in millivolts at a
given code, so the same procedure runs on a tester and in the testbench. It
returns the chosen code and its residue.

1. The offset is measured at code 0.
2. The first guess is the code that cancels it at the nominal step of 0.4 mV,
   limited to −32 to +31. If that guess is 0, the code next to it on the side
   that lowers the offset is taken. The guess is measured.
3. From the two measured codes nearest zero the search computes the local step
   and the code where the offset crosses zero, and it measures the code just
   below that point, or the one above if that is already known.
4. Step 3 repeats until two neighbouring codes lie on either side of zero, or
   an end of the range is reached that the offset cannot cross. Of the two
   neighbours, the code with the smaller residue is kept.

On a linear trim the search takes three measurements, and the benches' searches
took two to four. The procedure stops with an error when the offset falls as
the code rises, which means a trim of the wrong sign, or when twelve
measurements give no sign change.

At typical the residue is at most half a step plus the measurement's error,
about 0.25 mV, which leaves the rest of the 0.5 mV limit for drift with the
code held. Between typical and fast the offset of a sample moved by up to about
0.3 mV in the offset runs listed under Characteristics.

Curves
------

``make plots`` calls ``python3 doc/plots.py`` with the outputs of the last
sign-off run (slow corner) and of ``make model-sweep``. The curves below were
drawn from ``signoff sim`` runs of 2026-12-23: stab1 and settle of the
extracted first integrator at the slow corner, and the worst of the 60 samples
of the model bench (fast, seed 10).

.. figure:: model_spectrum.png

   Output spectrum of the model for a −6 dBFS sine at the fast corner, seed 10,
   the worst of the 60 samples of ``signoff sim`` of the model bench on
   2026-12-23, drawn by ``python3 doc/plots.py`` from the model sweep's output.

.. figure:: model_sndr_level.png

   SNDR of the model in the 10 kHz band against input level, at the same corner
   and seed (80.15 dB at −6 dBFS, 85.00 dB at −1 dBFS, 85.99 dB at 0 dBFS),
   drawn by ``python3 doc/plots.py`` from the model sweep's output.

.. figure:: integ1_settling.png

   Differential output of the extracted first integrator at the slow corner on
   its largest step and the mirror of that step, drawn by
   ``python3 doc/plots.py`` from the settle run's output.

.. figure:: integ1_loop_gain.png

   Loop gain of the extracted first integrator at the slow corner in both
   clock phases, drawn by ``python3 doc/plots.py`` from the stab1 run's output.

.. figure:: integ1_layout.png

   The drawn first integrator, whose extracted layout is used in the
   simulations of it, drawn by ``make layout-png`` from the layout.

Rows not met
------------

The rows below are on the pending list that each sign-off run prints, with
the reasons given there.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Row
     - Best figure
     - Reason
   * - SNDR of the model, worst of 20 seeds
     - 80.64 / 80.35 / 80.34 dB over the 55 samples that gave a value, met
     - Five samples give no value: the block simulation that holds both
       integrators in phase 2 finds no operating point at the positive end
       of stage 1's swing, although a DC sweep reaches it (see the design
       notes).
   * - Start-up
     - 6 / 7 cycles at typical / slow with the first integrator extracted;
       4 cycles at fast with the schematic first integrator
     - With the first integrator extracted the start-up deck stops at fast
       with "timestep too small" at 2.83479 µs, 0.76 ns after the clock's
       falling edge and before p1 falls, and runs through with a 2 ns
       largest step in place of 4 ns, so the stop depends on the sequence of
       steps. Both comparators have decided there; the node is not found yet.
   * - Stretch SNDR of the model
     - 80.34 dB to 83.05 dB over the same 55 samples
     - The in-band noise is led by ota1's flicker noise (see Noise), ten
       times its share of the architecture's budget. The stretch row gates
       nothing.
   * - Tracking at nine DC levels with the first integrator extracted
     - every level through on the schematic, 0 % FS to 0.0481 % FS
     - ``make track-levels`` on the extraction has not run to its end.
   * - Crossings on the present circuit
     - every figure met on the circuit of 2026-12-23
     - ``make crossings`` has not run since the reference gating, the hold of
       the reference gates and the comparators' clock.
   * - Offset from the output against the offset bench's
     - no comparison yet
     - ``make tester-offset`` compares the two at two seeds at typical; its
       whole-modulator records stopped with "timestep too small" before their
       end in its only run, at 84d1d09.
   * - CPU time
     - tracking run at slow about twice 25.6 min, offset sample at slow about
       150 s, model sample at slow 114 s to 126 s on the schematic; the whole
       clean-clone ``.ci/run`` of 29cfbe8 114.1 min on 8 cores
     - The budgets are 10 min, 1 min, 1 min and 30 min. The tracking run keeps
       ngspice's own truncation tolerance for decks with XSPICE devices,
       without which it stopped at some DC levels.

The noise figures of the model are estimates. The sampling noise is kT/C of
each stage's sampling capacitor at the corner's temperature, and the OTAs'
thermal and flicker noise come from a ``.noise`` analysis of each block,
because ngspice has no periodic noise analysis and its devices are silent in
transient.
