Design review
=============

The plan was reviewed before any circuit was drawn up, by reviewers who saw only
the requirements and the plan. Each row below is a failing case that they showed,
with the fix that the plan took and the run that covers it now. Rows R7 to R9 are
cases from a second reading of the plan, checked against the first transistor
circuits, R10 to R15 come from the review of the first circuit that
converted, and R16 from a reading of the tracking run at fast after the first
integrator was drawn.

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
     - Not mended yet. Clocking both comparators by p1 removes it (0.0078 mV
       rms at fast) but its tracking run at slow stops in ngspice, the same
       way in three runs;
       a decision hold removed it too and stopped six of eight runs.
     - ``track.top_min_v``, printed; the design note on decisions reaching
       the DAC; the pending list.
