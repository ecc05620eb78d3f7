Design review
=============

The plan was reviewed before any circuit was drawn up, by reviewers who saw only
the requirements and the plan. Each row below is a failing case that they showed,
with the fix that the plan took and the run that covers it now. Rows R7 to R9 are
cases from a second reading of the plan, checked against the first transistor
circuits, R10 to R15 come from the review of the first circuit that
converted, R16 from a reading of the tracking run at fast after the first
integrator was drawn, and R17 to R22 from the review of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The largest step (one full-scale input side sampled, then the opposite
       reference) makes the first integrator slew about 1.7 pC a side. A tail
       of 60 µA needs 160 ns to 187 ns, against 150 ns to settle.
     - Breaks a binding row
     - ota1's tail is 70 µA, and slewing is budgeted by charge.
     - ``settle`` deck at every corner, printing when slewing ends. Its run at
       the crossings is on the pending list.
   * - R2
     - In phase 1 the first integrator's loop has β near 0.94 and a light load,
       so it crosses over about 2.2 times higher than in phase 2 and can lose
       20° of margin.
     - Puts a binding row at risk
     - The folding-node pole stays above 2.5 times the phase-1 crossover; the
       input pair is not widened beyond the phase-2 need.
     - ``stab1`` at every corner, both phases, differential and common mode.
   * - R3
     - Six sign decisions alone can stop one code short, leaving up to one
       step (0.4 mV) at typical and 0.53 mV to 0.64 mV at the corners.
     - Breaks a binding row
     - The search compares the final code with its neighbour across the sign
       change and keeps the smaller residue.
     - Tests ``trim_*`` (a linear part 0.39 mV from a code boundary, both
       directions); ``offset`` bench, 20 seeds at every corner.
   * - R4
     - At 45 dB, ota2 leaves 0.84 % of both stages' quantization error with
       first-order shaping, and the stretch SNDR is lost.
     - Loses the stretch row
     - ota2 has at least 60 dB at every corner.
     - ``stab2`` prints ota2's gain at every corner; the model is not built yet.
   * - R5
     - The reference's source impedance shrinks the full scale at the pins and
       opens a gap between the model and the transistors above about 190 Ω.
     - Breaks a binding row
     - Benches drive VREFP and VREFN through 10 Ω with decoupling, the ladder
       draws 10 µA, and the power figure counts every pin.
     - ``track`` at 10 Ω in CI, and once at 20 Ω (``make track-doubled``).
   * - R6
     - An offset sample took about three times its minute, putting the CI aim
       at risk.
     - CI time
     - Each search step runs the first integrator from reset for a few cycles.
     - The timed runs in the README's CPU-time table.
   * - R7
     - On the largest step the summing nodes follow the bottom plates before
       the OTA responds. They fell to −0.23 V at fast, so the off NMOS switches
       at those nodes leak signal charge, which no other row sees.
     - Can hide a loss of SNDR
     - Closed. The two Cs1 bottom plates are shorted together for the first
       12 ns of phase 2, so each moves in two half steps, and VCMI is 0.4 V.
     - ``settle.sum_min_v`` (summing nodes and top plates) in the project's row
       ``summing_node_floor``, extracted, at every corner and the crossings;
       ``linearity.deviation_ppm`` at every corner.
   * - R8
     - A tester cannot see the first integrator's output, so a search that
       reads its drift cannot run on silicon.
     - Breaks the tester procedure
     - The search takes its measurement as a command prefix. The tester's
       measurement is the sinc² mean of Y with the inputs at common mode
       (``offset_from_output``); the bench's is the drift of the integrator.
     - Tests ``output_offset`` and ``trim_*``. The long run that compares the
       two measurements is not built yet (on the pending list).
   * - R9
     - Reset that shorts the integrating capacitor pulls the OTA inputs to
       the output common mode, so the offset is measured while they recover.
     - Biases the trimmed offset
     - Already handled: reset ties each summing node to VCMI and shorts the two
       outputs together, so the CMFB holds them at VCMO and both ends of Ci1
       sit at their operating levels. With the window moved 20 cycles later,
       the offset at typical read 0.029 mV against 0.026 mV.
     - ``offset`` bench, which releases reset and measures within six cycles.
   * - R10
     - The loop-gain bench found its probes by editing cell text, which the
       flat, renumbered extraction of integ1 does not have.
     - Breaks two binding rows once drawn
     - The bench flattens both integrators and breaks the loop by net, at the
       drains of the output cascodes and the gates of the CMFB sinks.
     - ``stab1`` on the extracted integ1 at every corner; tests ``netlist_*``
       (a flattened and a renumbered netlist, and missing or uneven devices).
   * - R11
     - At x = 0.5 exactly the first stage idles in a period-4 pattern, and the
       tracking rows read 0.000 % FS with a dead second stage.
     - Blinds the tracking rows
     - The tracking run drives 10^(−6/20) FS, samples U1 and U2 in every
       phase 1 and fits a, c, ca and d. The row ``cancellation_ratio`` holds
       |k − 1| = |c·a/d − 1| within 0.5 %.
     - ``track`` at every corner; tests ``coefficients_*`` (known
       coefficients, k above and below one, spoiled and short records).
   * - R12
     - At slow, ota1 fell from 70 dB at balance to 59.5 dB at ±0.3 V and
       34.6 dB at ±0.4 V, because the boost input held the folding node at
       0.39 V.
     - Loses the stretch row
     - ota1's boost input is 3 µm, which puts the folding node at 0.36 V at
       slow and 0.22 V at fast (4 µm gave more gain at slow but moved the
       offset at fast; see the design notes). ota2's boost runs on a quarter
       unit, and Ci2 has five units (c = 0.8, ca = d = 0.2), so U2 stays
       within ±0.32 V.
     - ``stab1`` and ``stab2`` print the gain at balance and at ±0.30 V and
       ±0.32 V at every corner and crossing.
   * - R13
     - The first stage's step was 2.6 % too large at slow, the same way on the
       step and its mirror.
     - Leaks first-stage noise
     - The DAC kept moving charge while RST was asserted, and the integrator
       started each step from ±11 mV. The DAC, the plate share and the trim
       array now switch in phase 2 only with RST low.
     - ``settle.coef_error_pct`` in the project's row ``coefficient_integ1``
       (0.2 %), extracted, at every corner.
   * - R14
     - The tracking run at fast stopped at a CLK edge with every fallback.
     - Leaves ``tracking_corners`` without a figure
     - The CLK pin carries its wire load and a larger input inverter, and the
       bench's decoupling capacitors their series resistance. The combined
       output stays on the combiner's event nodes, because its dac_bridge
       stopped the tracking runs at phase-2 edges. The tracking runs at all
       three corners now run through with the gear method; the settle and
       startup decks still stop at some crossings (pending list).
     - ``track`` at every corner in CI; the design note on time steps gives
       the failing runs and the offset case that stopped every time.
   * - R15
     - The sign-off run took 60 to 80 minutes before extraction, mostly the 60
       offset samples.
     - CI time
     - The offset search runs as one transient for each header, with the code
       changed between windows of two cycles; it starts from the code that the
       nominal step predicts, so a sample takes two to four windows at
       typical, and the step of 0.44 mV is checked in every sample. The
       tracking run averages 64 cycles instead of 128.
     - ``offset.trim_step_mv`` and ``offset.repeat_mv``; tests ``trim_*``;
       the README's CPU table.
   * - R16
     - A comparator's new decision reaches both integrators' DAC gating 0.3 to
       0.4 ns after p2e falls, while the reference switches are still on
       (they follow p2, and the first integrator's reference delay falls
       4.7 ns after p2 at fast). A change of decision swaps the references
       under floating top plates, which fall to −0.24 V at fast, and charge
       leaves the summing nodes: the step that crosses zero is 1.0 mV larger,
       and the stage-1 fit of the tracking run at fast leaves 0.417 mV rms.
     - Can hide a loss of SNDR; the model misses it
     - Both comparators are clocked by p1, so they decide on the held outputs
       after every reference switch has turned off with p2 (R17).
     - ``phases.decision_margin_ns`` in the project's row ``decision_margin``
       (1 ns), extracted, at every corner; ``track.top_min_v`` in the
       project's row ``top_plate_floor`` (−0.1 V, the ``leak`` deck shows
       why that level).
   * - R17
     - On the extraction p2d fell 7.2 to 7.4 ns after p2 at slow, after p1e
       and p1 rose, so a reference switch on each plate was on with the input
       switches for up to 2.7 ns a cycle.
     - Ties the reference to the input
     - Every first-integrator DAC gate takes p2 or p2b as a third input, so
       the delay sets only the turn-on; the delay's inverters are two stages
       of 2 µm and 1 µm after a 0.3 µm one, and the layout keeps its wires
       short.
     - ``phases`` deck on the extracted integ1 at every corner, rows
       ``reference_off_gap`` and ``reference_on_gap`` (1 ns); planted fault
       ``reference_gate_delayed``, caught by the first.
   * - R18
     - The reference gates were held only by a 3 µA bias unit, and the
       switches' Cgd pushed dnn to 1.244 V with a 1.14 V supply and p2db to
       −0.107 V.
     - Stresses the switches, moves charge
     - A hold device across each gate's bias unit is enabled by p2h, a second
       delay of the same bias units that starts with the ramp and ends after
       it. p2db is driven by a 2 µm inverter.
     - ``phases.over_rail_mv`` and ``gate_high_v``/``gate_low_v``, printed at
       every corner; ``settle.sum_min_v`` shows that the hold does not cut
       the ramp short.
   * - R19
     - The tracking run stopped with "timestep too small" at DC levels other
       than −6 dBFS.
     - Main function measured at one level only
     - R16 to R18 are mended, and the tracking run has no fallback, so a stop
       fails it. With the combiner's inputs on plain loads the stopping
       levels ran through; with the co-simulated combiner two of five levels
       still stopped until the configuration stopped loosening ngspice's
       trtol for decks with XSPICE devices (see the design notes).
     - ``track`` at every corner in CI, on the extraction; the nine levels
       of ``make track-levels`` on the schematic, recorded in the README;
       the nine on the extraction are on the pending list.
   * - R20
     - The tracking rows averaged 100 cycles, not the specification's 128.
     - Rows not the specification's figure
     - The tracking run averages 128 cycles after 16, at every corner.
     - ``track``; the before-stop check of the window.
   * - R21
     - The model set the transfer nonlinearity to zero while the linearity
       bench read about 1050 ppm of FS from a line, and nothing printed the
       noise terms' shares.
     - SNDR not known to its margin
     - The residue is 1.11 fF of wire between each Cs1 bottom plate and its
       summing node, which the model now carries as a first-difference term
       with k2, k3 and a reference gain from a short deck of its own, and
       which the redrawn integ1 takes under 0.1 fF by moving the Ci1 rows
       4.035 µm from the Cs1 row; the
       model's settling starts when the reference path turns on; the model
       bench prints each noise term's share.
     - ``model`` bench (``model.params``, the share table); tests
       ``blocks_transfer_*``, ``model_shares_*``; the design note on the
       linearity residue.
   * - R22
     - CI needed five to six hours of CPU, so a two-core machine would not
       land.
     - CI time
     - Not mended here; the pending row ``cpu-time`` holds the figures.
     - The README's CPU table.
