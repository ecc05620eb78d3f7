Design notes
============

Each entry is a failure met while bringing up the first transistor circuits, with
its cause and the fix that was made. Figures name the run that showed them, and
all come from schematic simulations.

Slow common-mode feedback
-------------------------

The first ``startup`` run at typical ended with the first integrator's output
common mode at 0.70 V after 40 cycles, still moving towards 0.6 V.

Cause: each OTA's CMFB node carries the gates of the CMFB sinks, which are large
for matching (about 1.5 pF in ota1). A 50 fF refresh capacitor moved the node by
only a few percent of its error each cycle, so the loop needed some 36 cycles
for each time constant.

Fix: ota1's sense capacitors were raised to 200 fF and its refresh capacitors to
300 fF, and ota2's to 100 fF each, so the refresh moves a quarter of the error
each cycle. The phase-2 load on ota1 grows by about 0.35 pF a side, which the
``settle`` deck absorbs.

Operating point of a held phase
-------------------------------

The loop-gain benches hold one clock phase, which leaves both summing nodes and
the CMFB node floating. The first ``stab1`` runs found no operating point or put
the outputs at the rail.

Cause: networks of 10 GΩ and more that were meant to set these nodes are weaker
than the gate leakage of the large input pair and CMFB sinks, about 85 pA at
typical.

Fix: each summing node sees 100 MΩ to VCMI, and the CMFB node sees the refresh
capacitors' own average, a resistor of T/(2·C) to the output common mode
shifted by VBN − VCMO. Both are above 1000 times the impedance of the
capacitors at the crossovers, so the loop gain there is the circuit's own.

With ota1's boost input at 3 µm, the clean-clone sign-off run of 2026-12-23
found no operating point for ``stab1`` at slow on the extraction. The loop
margins had converged, but the second step of the swing search failed gmin
and source stepping, and the transient fallback put the output at −0.20 V
where +0.30 V was asked. The bench refuses such a run, so both integ1 margin
rows went unmeasured at slow.

Fix: the loop-gain deck sets ``rshunt=1e12``, a 1 TΩ path from every node to
ground, 100 times the largest bench resistor. Newton then converges at every
step of the search. With the shunt, ``signoff sim`` of ``stab1`` at slow read
87.06° and 82.79°, against 87.06° and 83.16° from the operating points that
had converged without it, and 60.16 dB of ota1 gain at the swing.

Simulator tolerance and offset
------------------------------

A first offset run with ``reltol=1e-3`` read −10 mV at typical, where the same
deck with ``reltol=1e-4`` read −0.04 mV.

Cause: the looser tolerance loses charge at each switching edge, and the loss
integrates like an offset.

Fix: every transient bench runs with the gear method and ``reltol=1e-4``.

CPU time of the co-simulation
-----------------------------

A run of ten cycles of the whole modulator took 87 s without the combiner and
177 s with it, with twice the accepted time points.

Cause: any XSPICE event-driven instance doubles ngspice's accepted time points.
Five-cycle runs gave 2865 points without one and about 5100 with the combiner
(all four inputs tied to VSS), with a lone adc_bridge, or with a lone dac_bridge.

Cause, found later: ngspice cuts ``trtol`` from 7 to 1 whenever a deck holds
XSPICE devices, so each step is judged seven times more strictly.

Fix, later withdrawn: the sign-off configuration set ``xtrtol=7``, which kept
the analog default. A five-cycle run then took 2995 time points against 5529.
With it the tracking run stopped at some DC levels (see the entry on stops
of the tracking run at other DC levels), so
the configuration now keeps ngspice's own trtol for decks with XSPICE devices,
and the tracking run costs about twice the CPU.

Timestep too small at clock edges
---------------------------------

Runs stopped with "timestep too small" just after a clock edge: the ``startup``
deck at fast, one tracking run at typical after 82 cycles, and about a third of
the first offset samples, each at a different edge. Clocks squared from a sine,
either by tanh or by a bench inverter, failed sooner, and so did smaller or
absent bench decoupling.

First fix: bench clocks have 2 ns edges, every transient runs with
``abstol=1e-11``, and the command benches add ``cshunt=1e-15`` (1 fF on every
node). A command bench's run that still stops this way is repeated with the
trapezoidal method and then with a larger gmin, and its log says which. The
tolerances are never loosened.

The tracking run at fast still stopped at a CLK rising edge with every fallback.
With the repaired circuits every tracking run stopped at such an edge, at slow
and at fast with the gear method and again with the trapezoidal one, and the
offset deck showed the same failure in about one run in ten at 70 °C, always 0 to
0.9 ns after a CLK rising edge began, and always naming the supply node
(``vdd_bench`` behind the ammeter, or ``vdd`` in the decks without one).

One offset session (fast, seed 11) stopped at 1.27037 µs in batch and pipe runs
alike, which made a repeatable case. Copies of the kit's model files with the
gate current or the GIDL current switched off stopped at the same point. A
10 nF decoupling capacitor, a supply with no ammeter, no ``cshunt``, or the
trapezoidal method each ran through, so the failure hangs on the sequence of
steps rather than on one device. A 20 fF wire load on the CLK pin and a larger
clock input inverter (2 µm and 1 µm) had made it rarer, and a 1 TΩ shunt from
every node (``rshunt``) ran three failing offset runs through, but stopped the
``stab1`` operating points at typical and did not keep the tracking runs from
stopping, so it was not kept.

Cause: the bench's 100 nF decoupling capacitors were ideal. When a rejected step
at an edge cuts the time step below about 1e-15 s, the companion conductance
C/h of such a capacitor passes 1e8 S, and the rounding of the node voltage alone
(3e-16 V) then moves the current at that node by more than its tolerance in each
Newton iteration, so every smaller step fails as well.

Fix: each decoupling capacitor of the benches carries the 50 mΩ series
resistance of a real part, which bounds its conductance at 20 S. The failing
offset session then runs through with the gear method and reads 0.142 mV and
0.596 mV at codes 0 and 1, where the sign-off run before both changes read 0.142
and 0.597 mV.

The tracking runs still stopped, now with "cause unrecorded": at fast at
28.4235 µs, at the phase-2 edge 5.5 ns after CLK fell, with the gear method in a
run of 150 cycles and again in one of 86, and at slow at a CLK rising edge
(43.0664 µs). ngspice then names no node because the step was cut by a backup to
an event time rather than by a node that failed to converge, and the only
event-driven parts are the combiner's bridges.

Second cause: the combiner's dac_bridge drove three analog pins from its event
outputs. With the same 86-cycle run at fast, a copy with the dac_bridge taken
out ran through the edge where the run with it stopped, with the gear method
and nothing else changed.

Second fix: the combined output stays on the combiner's event nodes, and the
tracking bench reads it with ``eprint`` (``event_table`` and ``event_levels`` in
``tcl/ngspice.tcl``, with tests ``events_*``). With both fixes the tracking runs of
126 cycles ran through with the gear method at typical, slow and fast
(``signoff sim`` of ``track``; 0.001, 0.077 and 0.156 % FS).

The plain settle and startup decks still stop now and then: with the new series
resistance the startup deck stopped at slow at 0.77 µs, naming ``vdd_bench``,
and at the crossings the settle deck at ff, 0 °C stopped at 0.78 µs and the
startup deck at ff with wcs passives at 10.84 µs. Both decks now carry the
command benches' ``cshunt=1e-15``, with which the three corners and the planted
fault's runs went through; the crossing cases are on the pending list. Each of
those stops went away with any small change (a 1 fF shunt, 4 ns clock edges,
the former clock input inverter, the trapezoidal method), so what is left is a
sensitivity of the kit's models to the step sequence at CLK edges, not yet
traced to a node.

The trapezoidal fallback is not sound for the offset: on the same sample at
typical it read −0.012 mV where the gear method reads −0.265 mV (and −0.267 mV
with ``reltol=1e-5``), so the offset bench has no fallback and a session that
stops fails its sample. The tracking, loop-gain and linearity benches keep the
fallbacks in ``tcl/ngspice.tcl``, which now keep each failed attempt's log and
print where it stopped.

Operating point with the co-simulation
--------------------------------------

The tracking run at slow found no operating point: ngspice reported too many
alternations between the analog and event-driven solutions.

Cause: with the comparators' latches undecided, each analog solution flips the
combiner's inputs, and each flip moves the analog solution again.

Fix: the tracking run powers up from zero (``uic``) with RST held for four and a
half cycles, as a part does.

Reset at low supply
-------------------

The ``settle`` deck at the slow corner read its final values as ±0.47 V where
±0.40 V was expected.

Cause: the gate pair that shorts the first integrator's outputs in reset works
at 0.6 V, where 1.14 V at 0 °C leaves both devices near threshold. It left
78 mV across the outputs when reset was released.

Fix: the pair is as wide as the input switches (4 µm and 8 µm), and the slow
corner now reads ±0.41 V, the rest being the first phase's own drift.

Summing nodes below VSS
-----------------------

On the largest step the summing nodes of the first integrator fell to
−0.23 V at fast before ota1 responded, so the off NMOS switches at those
nodes conducted. Turning each reference switch on through one bias unit only
raised the lowest point to −0.15 V at fast, −0.17 V at typical and −0.20 V at
slow.

Cause: the bottom plates of Cs1 move 0.8 V in a few nanoseconds, and until the
output slews the summing node follows them through the divider of Cs1 against
Ci1 in series with the output load.

Fix: for the first part of phase 2 the two bottom plates of Cs1 are shorted
together, so each side first moves to the input common mode and only then to
its reference, in two half steps (``xmjn``, ``xmjp``, with the delay ``xcdly``).
VCMI was raised from 0.3 V to 0.4 V, which ota1's PMOS input pair accepts at
1.14 V with 0.21 V left across its tail at slow. The ``settle`` deck now reads
the lowest of the summing nodes and the top plates: 0.122, 0.094 and 0.137 V at
typical, slow and fast on the schematic, and 0.099 V at the slow-hot crossing.

Leftover of reset in the first step
-----------------------------------

The ``settle`` deck's final values were ±0.41 V at slow where a·1.6 V = ±0.40 V
was expected, with the error the same way on the step and its mirror.

Cause: while RST was asserted the clock kept running, and every phase 2 still
moved the DAC charge of both Cs1 sides onto the summing nodes. The narrow reset
switches had not cleared the last of it when RST fell 20 ns into phase 1, so the
integrator started each step from −11.3 mV in step 1 and +11.3 mV in its mirror.
The input of both steps is mirrored too, which is why the error kept its sign
against the step.

Fix: the integrating phase of the DAC, the plate share and the trim array is
``p2r``, phase 2 with RST low, so the integrator is held empty in reset. The
deck releases RST 150 ns into phase 1, because the phase edges still kick the
summing nodes a few millivolts and the reset switches need that time. The deck
prints the coefficient error, 0.026 % at typical and 0.13 % at slow on the
schematic, against 0.2 % in the row ``coefficient_integ1``.

Gain of both OTAs over the swing
--------------------------------

At slow, ota1 fell from 70 dB at balance to 59.5 dB at ±0.3 V and 34.5 dB at
±0.4 V differential output, because the boost amplifier's input held the
folding node at 0.39 V.

Fix: the boost input of ota1 is 4 µm wide, which puts the folding node at
0.35 V at slow and 0.20 V at fast. ota1 then keeps 66.8 dB at ±0.3 V at slow in
an open-loop sweep. A width of 8 µm held the folding node at 0.31 V at slow, but
left 0.15 V at fast, where the sinks left saturation: one sample's offset moved
by 2.66 mV from typical to fast, against 0.38 mV with 2 µm. The second stage's
swing was narrowed instead, with Ci2 of five units (c = 0.8, ca = d = 0.2), so
U2 stays within ±0.32 V.

Boost ring in ota2
------------------

With an 8 µm boost input in ota2 as well, the ``settle`` runs took six times
their time points, and the boost node of ota2 rang between 0.40 V and 0.77 V at
about 300 MHz through every phase.

Cause: ota2's folding node is small, so the larger boost input with a whole bias
unit of current put the boost loop's two poles close together.

Fix: ota2 keeps the 2 µm input and runs its boost amplifier from a quarter unit,
which lowers the folding node as much and slows the boost loop.

Extracted load of the first integrator
--------------------------------------

The first extraction of integ1 settled in 154.7 ns at slow, against 127.6 ns on
the schematic, and slewing ended at 72.9 ns against 54.7 ns.

Cause: each output carries about 0.27 pF extracted against the 40 fF wire-load
estimate. About 80 fF of it is the Ci1 bottom plates to the substrate, which
sit on the output by design.

Fix: the bias units mirror 3 µA instead of 2.5 µA (ota1's tail 84 µA) and the
reference delay capacitor is 50 fF, so the plate share lasts about 12 ns. The
extracted integ1 then settles in 100.3, 131.3 and 93.4 ns at typical, slow and
fast (``signoff run signoff/integ1.toml``).

Offset drift at the fast corner
-------------------------------

In the sign-off run two of the 20 seeds read 0.50 mV and 0.73 mV after trim at
the fast corner, where their residue at typical was −0.005 mV and 0.105 mV. After
the repairs of the first circuit one seed (11) still read 0.597 mV.

Split by cause, seed 11 at code 0 (offset decks of two cycles, extracted integ1,
gear method): −0.265 mV at typical; −0.220 mV with the fast process alone,
−0.129 mV at 70 °C alone, −0.259 mV at 1.26 V alone, −0.265 mV with the bcs
passives alone, and +0.142 mV with all four. Process and temperature move it
together far more than apart, as a device near the edge of its region would.
Copies of the kit's models with the gate current switched off gave the same
figures, so it is not the input pair's gate leakage. With mismatch left only in
one group of devices at a time (the kit's ``mm_ok=0`` on every other instance),
the move from typical to fast was +0.03 mV for ota1's input pair, +0.02 mV for
its sinks, +0.05 mV for its sources and tail, +0.05 mV for its cascodes and
CMFB switches, and +0.23 mV for the two boost amplifiers, against about
+0.05 mV with no mismatch at all.

Cause: each boost amplifier's input device sets its folding node at its own
gate-source voltage, 0.21 V at fast, where the 3 µm-long sinks are close to
leaving saturation. The pair's threshold mismatch then puts the two folding
nodes at different voltages, and the sinks' output conductance, small at
typical and large at fast, turns that into a current offset.

Fix, third attempt: the boost input is 3 µm wide instead of 4 µm, which raises
the folding node by about 15 mV at every corner (0.36 V at slow, 0.22 V at
fast). Seed 11 then moves by 0.27 mV from typical to fast instead of 0.41 mV
(2 µm halved it to 0.20 mV, but ``stab1`` at slow found no DC operating point
with it), and ota1's gain at ±0.3 V at slow is 60.2 dB instead of 63.1 dB
(``stab1`` at slow on the extraction with the narrower device). The layout has
the 3 µm device.

Result: over 20 seeds at fast (``signoff sim`` of ``offset``), seed 11 reads
0.498 mV after trim and no other seed more than 0.30 mV; seeds 2 and 17 stopped
with "timestep too small" in their typical search, before the offset bench got
its restart with a smaller largest step. The price is at slow: the first
stage's coefficient error there rose from 0.163 % to 0.217 %, over the 0.2 % of
the project's row ``coefficient_integ1``, which goes on the pending list. The
cancellation ratio that this allocation serves reads |k − 1| = 0.115 % in the
tracking run at slow, against 0.5 %.

A second finding: a session that falls back to the trapezoidal method reads the
offset up to 0.25 mV wrong (see the note on time steps). In that sign-off run
only seed 16 fell back, in its typical search at all three corners, which is why
it found a step of 0.408 mV where the others read 0.44 mV and why its move to
fast read 0.53 mV; with the gear method it moves by 0.13 mV.

Model parameters from held phases
---------------------------------

The first model bench held both integrators in phase 2 with the loop-gain
bench's 100 MΩ from each summing node. A sample's OTA offset then put ota2's
output at −0.125 V where the bench meant balance, so the gain read at
"balance" was that of a point a third of the way to the swing.

Cause: 100 MΩ against the 10 GΩ feedback resistor gives the OTA's own offset
a DC gain of 100.

Fix: the model bench uses 1 GΩ to the offset source and 10 GΩ of feedback,
prints the output level at which it reads the balance gain (17 to 70 mV at
slow), and reaches each end of the swing from a predicted offset with one
correction.

A slew rate from operating points with the input overdriven failed, because
the negative overdrive fell back to a transient operating point, which the
bench refuses. The slew rate is now the tail current over the load of one
output, read from the admittance at 1 MHz.

The first noise estimate took the whole output noise of the held phase as
sampled noise, and the model read 72.7 dB at slow. The noise that the next
phase keeps on Ci is that output noise times (1 − β)², with β the feedback
factor of the drawn capacitors, and the model then read 80.0 dB.

Low-frequency noise of the held phase taken as flicker
------------------------------------------------------

In the clean-clone sign-off run of 2026-12-23 the model read 76.05 dB at fast
and 77.36 dB at typical. Its flicker coefficient was f times the excess of the
input-referred density at 1 Hz, and its white variance the output density less
that flicker, integrated from 1 Hz. At fast, f times the excess rose from
1.8e-10 V² at 1 Hz to 6e-10 V² at 10 Hz and fell to 5e-11 V² at 10 kHz, so the
density was not flicker alone.

Cause: ngspice's per-device contributions at 100 Hz named the gate-current
noise (igs, igd) of the phase-2 switches between Cs1 and the summing nodes and
of ota1's input pair. A noise current into the summing nodes is integrated on Ci
without end in the held phase, which gives a 1/f² density at the amplifier's
input; the switched circuit integrates it for one cycle only. Below 10 Hz the
1 GΩ network bounded it. The fit at 1 Hz took this part as flicker (3.5 times
the device flicker at fast), and the 1 Hz to 1 kHz part of the output doubled
the white variance.

Fix: the split fits white + flicker/f + current/f² to the input-referred density
from 1 kHz to 3 MHz in relative error, takes the white variance as the output
density times white over input, and adds the current's one-cycle variance,
2π²·current·T·(C_sum/C_s)², which is about 3e-12 V² at typical against the
2e-8 V² of the white part. Making the bench's resistors noiseless moved the
density at 1 Hz by 4 %, so they were not the cause. With the fix, four samples
at typical read 81.9 to 82.9 dB (`signoff sim signoff/elvos.toml model --corner
tt --samples 5`, the fifth of which stopped on the operating point below).

Operating points of the held phase at the swing
-----------------------------------------------

Three of the 60 model samples of that run stopped because an operating point
of the held-phase network fell back to a transient run, which the bench
refuses. Sample 5 at typical reproduced it at the positive end of the swing:
dynamic and true gmin stepping and source stepping failed, and the transient
fallback left U1 at 0.12 V of its 0.30 V target.

Cause: not traced to a node. The direct Newton iteration fails on every
operating point of this network, and gmin stepping ended one step short here.

Fix: gmin of 1e-10 S in the held-phase deck. With 1e-11 S sample 5 at typical
converged, but two of 16 samples at slow still fell back at the negative end
and read U1 at −0.41 V; with 1e-10 S both converged, and their gains and noise
agreed with a converged run at 3e-11 S within 0.015 dB and one part in 1e5.

The full model run that followed (``signoff sim signoff/elvos.toml model``,
60 samples, schematic and extracted integ1) still had five samples whose
operating point at a swing end fell back to a transient run (typical 14 and
15, slow 5, 16 and 20). In typical sample 14 the fallback left U1 at a wrong
level, the one correction aimed from it, and the second, converged operating
point sat at −0.396 V for −0.30 V, where ota1 reads 66.3 dB. On that sample
alone, a larger iteration limit, more gmin steps, more source steps and all
three together still fell back.

Cause: each ``op`` starts from nothing, and Newton's path to the network with
an output at its swing end depends on the steps of gmin; the transient
fallback cannot stand in, because 10 GΩ on the integrating capacitor is a
10 ms time constant.

A DC sweep of one drive source from balance, each point starting from the one
before, was tried in place of the operating points at the swing ends, with the
gain taken as the slope of the output against the summing-node difference. On
typical sample 14 it read ota1 at 74.05 dB at balance against 74.04 dB from the
AC analysis, and 70.86 dB at +0.30 V against 70.88 dB. On the 60 samples it
failed 13: in twelve the continuation jumped at one step to another DC state
of the network, up to 0.64 V away, where the output moved 0.7 to 8 mV a step
instead of 10 mV (an amplifier gain of 30 dB or less), and in one the first
operating point fell back. That state is not the one that the
clocked circuit runs in, so the sweep was dropped.

Fix: a held-phase deck whose operating point falls back is run again with
gmin stepping's factor set to 3, then 5, then 2. With a factor of 3 four of
the five samples converged at every operating point, and slow sample 16
converged with 2, 4 or 5 (and fell back with 1.5). Each converged operating
point solves the same circuit, and the log names the factor.

The summing-node current term of this split also carries the bench's own
1 GΩ and 10 GΩ resistors, which the 1 Hz check above did not see: worked out
by hand (not simulated), their thermal noise, 4kT(1/1 GΩ + 1/10 GΩ) on each
side into about 11 pF, is about 7.6e-9 V²·Hz at the input at 27 °C, against a fitted
1.8e-8, 9.0e-9 and 4.8e-8 V²·Hz on sample 1 at typical, slow and fast. The
term is 3.4e-12 V² a cycle at typical against 1.27e-8 V² for the whole
stage-1 noise, so the bench's share does not move the SNDR.

Offset sessions stopping at a CLK edge with the comparator at balance
---------------------------------------------------------------------

In the clean-clone ``.ci/run`` of b697f0e, seed 2 at every corner (typical
search) and seed 17 at fast (windows at the corner) stopped once with
"timestep too small" at 878.9 ns, the third rising edge of CLK, with "trouble
with node vdd_bench". The bench restarted them with a smaller largest step and
they read 0.13, 0.11, 0.25 and 0.07 mV, but sign-off counts a run that printed
the stop as failed.

Cause (seed 2): the offset bench drives the DAC from its own sources and left comp1's
outputs unloaded. Seed 2 at code 0 holds U1 within a fraction of a
millivolt of balance, so comp1 resolves from near its metastable point every
cycle. Run again at typical with every node saved and a
largest step of 13 ns, which passes, the latch outputs moved at up to 30 V/ns
at that edge (q1 and the comparator's enable nodes), the fastest nodes of the
circuit in the 5 ns after the edge; with 20 ns the run stopped at the edge, where nothing had moved
before it.

Fix: the comparator's outputs carry what Y1 and Y1B drive in the macro, the
top level's wire estimates (23 fF and 15 fF, the kit's capacitors) and the
gates of both integrators' DAC gating (4.6 µm of pmos and 2.4 µm of nmos a
side). Seeds 1 and 2 at typical and fast then ran without a stop, and read
0.075 and 0.127 mV trimmed at typical and 0.128 and 0.247 mV at fast, within
0.0002 mV of the restarted runs (``signoff sim signoff/elvos.toml offset
--corner tt,fast --samples 2``). In the clean-clone ``.ci/run`` of 999928c
seed 2 ran without a stop at every corner, but seed 17 at fast still stopped
at 878.9 ns in its windows at the corner. There it integrates code 0 with an
offset of 1.14 mV, so U1 is not at balance and the comparator is not the
cause; run alone with every node saved, nothing moved before the edge, and
with a largest step of 13 ns the fastest nodes after it were the comparator's
and the clock phases' ordinary edges (up to 35 V/ns). The cause of that stop
is not found, and the pending list holds the sample.

Decisions reaching the DAC while its top plates float
-----------------------------------------------------

The tracking run at fast read 0.156 % FS, the model 0.157 % FS away, and the
stage-1 fit of that run left an rms residual of 0.417 mV, against 0.035 mV at
typical and 0.009 mV at slow (clean-clone ``.ci/run`` of e6c36ea, ``track`` at
each corner). Fitted again from its record, the residual was neither a leak in
proportion to U1 nor a polynomial in U1: in the period-4 pattern of the −6 dBFS
input, the step that takes U1 across zero was 1.0 mV larger than the two that
do not, so the loss goes with a change of decision.

Cause: each comparator decides when p2e falls, and a new decision reaches the
DAC gating of both integrators 0.3 to 0.4 ns later. The first integrator's
reference switches follow p2 through its reference delay, which falls 6.6 ns
after p2e at fast (4.7 ns after p2), and the second integrator's follow p2,
which falls 1.9 ns after p2e. A change of decision therefore swaps the
references on the bottom plates while the top plates float. In a run of the
tracking deck at fast with the switching nodes saved (35 cycles, by hand), the
first integrator's top plates fell to −0.243 V and −0.109 V at every change
of decision, so the off top-plate switches conduct and charge leaves the
summing nodes. The settle, offset and linearity benches drive the first
stage's DAC from their own sources in phase 1, so none of their rows sees it.
The same run shows the reference switches still on 1.4 ns after the input
switches turn on at the start of phase 1. In the clean-clone ``.ci/run`` of
eea986e the tracking bench's lowest top plate (``track.top_min_v``) read
−0.259 / −0.276 / −0.243 V at typical / slow / fast, so the references swap
under floating top plates at every corner; the charge that leaves the summing
nodes is large only at fast, where the off switches conduct most (stage-1
residual 0.035 / 0.009 / 0.417 mV in the same run).

Two fixes were tried first.

A decision hold between the comparators and both integrators, one static latch
a rail, open from about 12 ns after phase 1 begins until phase 1 ends, with the
first integrator's reference delay (one 3 µA bias unit into 50 fF) as its open
delay. Over 44 cycles of the window (tracking deck by hand) the top plates
stayed at 0.163 V or more at typical and 0.181 V or more at fast, and the
stage-1 residual fell to 0.0082 mV at typical and 0.0085 mV at fast. But the
runs of the whole modulator with the hold stopped with "timestep too small" at
CLK edges: with a transmission-gate input at 23, 35 and 26 cycles (typical,
fast, slow); with a clocked-inverter input at 51 cycles at typical and, in
``signoff sim`` of ``track``, at 82 cycles at fast; with each CLK edge written
as eight segments, at 2.25 cycles at fast, where all three of
``ngspice_run``'s settings stopped. The same deck run by hand from the same
files did not stop there, so these stops do not follow from the deck alone.

Both comparators clocked by p1 instead of p2eb, with no device added: each
then decides as phase 1 begins, when the first integrator's top plates are
back on VCMI and the second integrator's reference switches are off. In
``signoff sim`` of ``track`` on that circuit the tracking error at fast read
0.0011 % FS (0.156 % before), the gap to the model 0.0000 % FS (0.157 %),
\|k − 1\| 0.097 % (0.203 %), the stage-1 residual 0.0078 mV (0.417 mV) and the
lowest top plate 0.181 V; at typical 0.0011 % FS, 0.0000 % FS, 0.093 %,
0.0071 mV and 0.162 V. ``signoff sim`` of ``settle`` and ``startup`` at the
three corners passed, with ``coefficient_integ1`` at slow 0.130 % (0.217 %
before, against 0.2 %), so the slow corner's coefficient error was this race
too. But the tracking run at slow stopped with "timestep too small" (cause
unrecorded) at 33.92 µs, 31 ns into a phase 2, in each of three runs of
``signoff sim`` of ``track`` at slow, so that stop repeats and can be traced. Sign-off counts a run
that printed a stop as failed, so the change waits until its runs are shown to
go through.

Fix: both comparators are clocked by p1, and every reference switch of the
first integrator turns off with p2 itself instead of through its reference
delay (next entry). A decision then changes 3.1 ns or more away from any
interval in which a reference switch of either integrator is on, on the
extracted integ1 at every corner (``phases`` deck, ``decision_margin_ns``). In ``signoff sim`` of ``track`` at typical with
the schematic integ1, at −0.8, 0.2 and 0.501187 FS, the lowest top plate read
+0.040, +0.096 and +0.076 V, against −0.259 V before, and the stage-1
residual 0.0072, 0.0056 and 0.0051 mV. The row ``top_plate_floor`` holds the
lowest top plate of the tracking run at −0.1 V or above. The ``leak`` deck
shows why that level: the two off switches at a top plate (12 µm of NMOS)
leak 0.18 µA at −0.1 V at fast (110 ppm of the full-scale charge of Cs1 for
each ns below ground), against 14 µA at −0.26 V (8850 ppm a ns).

Reference switches still on when phase 1 starts
-----------------------------------------------

On the extracted integ1 the first integrator's reference switches turned off
through the reference delay, whose output inverter (0.3 µm over 1 µm) drove
33 fF of wire on p2db, so p2d fell 7.2 to 7.4 ns after p2 at slow and 4.8 ns at
fast, after p1e rose. For up to 2.7 ns a cycle a reference switch was on with
the input switches, which tied VREFP and VREFN to VINP and VINN through Cs1's
plates. Each reference gate was also pulled one way by a single 3 µA bias unit,
so the switches' Cgd pushed dnn to 1.244 V with a 1.14 V supply and p2db to
−0.107 V.

Cause: the turn-off and the turn-on of every reference switch shared the one
delayed phase, whose slow inverter was sized for the schematic's wire
estimates.

Fix: each gate of the first integrator's DAC takes p2 (or p2b) as a third input,
dpp = nand(p2, p2d, y1) and dnp = nor(p2b, p2db, y1), so the delay sets only
the turn-on. The delay's weak inverter now drives one gate (dlyb), and two
inverters of 2 µm and 1 µm drive p2d and p2db. A 1 µm or 2 µm hold device
across each gate's bias unit holds the gate at its rail once the ramp is done,
and the series p2 device releases it at the end of the phase. The
layout was redrawn with the delay chain in one place, which cut the wire on
dly from about 30 fF to 8.2 fF and on p2db from 33 fF to 19 fF. On the
extracted integ1 the ``phases`` deck reads, at typical, slow and fast, the last
reference switch off 2.92, 3.79 and 2.61 ns before p1e rises, the first one on
3.48, 4.60 and 3.01 ns after p1 falls (the second integrator's, which follow
p2), the first integrator's first one on 15.0, 18.5 and 12.9 ns after p1
falls, and no gate more than 18.8 mV past a rail. The rows
``reference_off_gap``, ``reference_on_gap`` and ``decision_margin`` hold each
at 1 ns or more, and the planted fault ``reference_gate_delayed`` (the third
inputs wired to p2d and p2db in the schematic and the layout) reads
0.75 to 0.89 ns and fails the first.

The first hold was enabled by a sense inverter on each gate (threshold near
0.35 V for a PMOS gate and 0.8 V for an NMOS gate). In ``signoff sim`` of
``settle`` on the extraction the lowest summing node then read −0.003 V at
typical and −0.015 V at slow, against 0.111 V before. A run of the slow deck
with the gates saved showed why: the NMOS switch to VREFN only starts to
conduct near 0.7 V on its gate, so the sense inverter snapped the gate from
0.71 V to 1.06 V in 0.7 ns, the bottom plate fell 0.45 V in 0.9 ns and the
summing node followed it to 0.068 V. The PMOS gate snapped the same way from
0.31 V. The sense inverter cut short the very ramp that keeps the summing
nodes above VSS.

Fix: the hold devices are enabled by p2h, a second delay of one 3 µA bias unit
into 69 fF that starts when p2d rises. The ramps and this delay run on the same
bias units, so the hold comes after the ramp at every corner. On the schematic
the lowest summing node then read 0.044 V at typical and 0.041 V at slow
(``signoff sim`` of ``settle --schematic``). The fast run of that deck stopped
with "timestep too small" at 786.9 ns, while the integrators were still held
in reset, where the fastest nodes were the clock generator's slow sense node
falling at 0.27 V/ns, and with cshunt at 1.05 fF instead of 1 fF, or the hold
capacitor at 6.7 µm instead of 6.8 µm, the same deck ran through and read
0.032 V.

Stops of the tracking run at other DC levels
--------------------------------------------

With the reference gating and the decisions repaired, ``signoff sim`` of
``track`` at typical with the schematic integ1 ran through at −0.8, 0.2 and
0.501187 FS but stopped at −0.4 FS (44.8423 µs) and at 0 FS (41.3117 µs), each
with "timestep too small, cause unrecorded" and a step of 2.5e-20 s. The
tracking run now has no fallback, so such a stop fails it.

The cause was split as follows, all at 0 FS unless said otherwise:

- The same deck with the combiner's inputs on plain loads of its capacitance
  (10, 10, 3 and 5 fF) ran to its end.
- With the co-simulation's output delay at 50 ns instead of 1 ns (d_cosim
  truncates an accepted step when Icarus answers more than that delay before
  its end), both levels stopped at the same times as before, so the
  combiner's output path is not involved.
- The same deck with the combiner's input bridges printed (``eprint``) showed
  no input event within 190 ns before the stop. The last accepted point lay
  3.1 ns after CLK began to fall and 0.7 ns before p1 fell, with every node of
  the clock generator and the comparators at its rail or on an ordinary edge.
- Run to 41.3117 µs with every node saved, or paused at 41.31 µs and stepped
  one point at a time, the deck ran past the stop, so the stop depends on the
  sequence of steps and not on one node's value.
- With ngspice's own trtol of 1 for XSPICE decks in place of the project's
  ``xtrtol=7``, both levels ran through.

An adc_bridge asks for an event at the current time whenever one of its
analog inputs crosses its threshold in an analog call (read in ngspice's
code model), which includes the Newton iterations of a step that is later
rejected. With a truncation tolerance seven times looser, steps near the
clock edges were long enough for such requests to cut them back repeatedly.
This reading of the cause was not traced inside ngspice.

Fix: the configuration keeps ngspice's own trtol for XSPICE decks. At typical
on the schematic, ``signoff sim`` of ``track`` at the nine levels of
``make track-levels`` (−0.8 to 0.8 FS) then ran through at every level,
with tracking errors of 0 to 0.0481 % FS and lowest top plates of 0.086 to
0.152 V, about twice the CPU of a run with ``xtrtol=7``.

Figures broken by ngspice's notes
---------------------------------

``signoff sim`` of ``stab1`` at slow failed with "the run printed no figure
ph2_swing_pos_v", although the deck had printed it. In the log, the line read
"re", then ngspice's note "Starting dynamic gmin stepping", then
"sult 2 swing_pos_v 0.300282".

Cause: every deck ran with its output and its notes in one file. The notes
go to stderr unbuffered and the output to stdout in blocks, so a note can land
in the middle of an output line.

Fix: the benches write ngspice's notes to a file of their own and append them
to the log after the run.

Operating point of an offset session
------------------------------------

After the gating change, the typical search of seed 11 failed in the
first time point of its operating-point transient (``optran`` with the
supplies stepped), naming vdd_bench, in every restart (``signoff sim`` of
``offset`` at fast, 20 samples). With each hold device of the new gating
switched off, or with cshunt 1.1 fF or 0.9 fF instead of 1 fF, or a first step
of 90 ns instead of 100 ns, the same deck found its operating point, so no one
device is the cause and the failure hangs on the start of the transient.

Fix: the operating-point transient ramps the supplies from zero over 2 µs, as
the macro powers up. All 20 samples' typical decks then found their operating
point, where seed 11 failed with the supplies stepped.

In the clean-clone ``.ci/run`` of 1af2b00 the typical search of seed 17 failed
the same way with the ramp: "Transient op failed, timestep too small", then
"initial timepoint: trouble with node vdd_bench", in all three restarts, so
seed 17 had no code and its slow and fast samples no figure. The deck alone
(``ngspice -b`` on the session's deck with the sample's header, 5.6 s) fails
with a search step of 100 ns and 200 ns and finds the operating point with
50 ns or 25 ns, or with the ramp over 3 µs; every node is NaN at the failure.
ngspice keeps no vectors of the operating-point transient, so the node where
its Newton iteration diverges could not be named; the failure lies in the
search for the start, before the measured transient begins. With 50 ns and
25 ns the differential U1 at the first read, 1.758 µs, agreed within 1 µV
(−3.8143 and −3.8147 mV); a ramp over 1 µs landed instead on a state with U1
at −0.25 V, which four cycles after reset had not left, so the ramp is kept.

Fix: each restart of a session halves the search's step as well as the
largest step (100, 50 and 25 ns with 20, 13 and 7 ns).

Comparator offsets in the model
-------------------------------

The model bench set both comparators' offsets to zero, because the macro's
comparators sit inside the whole modulator, which it does not simulate. It
now runs a deck of the two comparators alone with the sample's seed: each
input comes through 2 kΩ into 1 pF at VCMO, each output carries the load of Y1
in the macro, and a bisection of nine trials, each two clock periods from the
operating point, finds each threshold within 0.25 mV over ±64 mV. A threshold
outside that range fails the sample. The deck's draw comes from the sample's
distribution but not from the macro's own comparator devices, because the kit
draws mismatch per device in the order of the netlist.

On seed 1 at typical the thresholds read −8.1 mV and +14.4 mV. Clocked
through the clock generator the same bisection took 24 s of CPU, because the
generator dominates; clocked by a bench pulse of the same edges through 50 Ω,
as p2eb, it takes 2.4 s. The first deck had the clock generator, so its
comparators were other devices of the draw and read −8.9 mV and −1.1 mV: the
values depend on the deck, which is why the datasheet gives no comparator
offset of the macro.

Linearity residue against the solver's tolerance
------------------------------------------------

The linearity deck of seed 1 at typical (``signoff sim`` of ``linearity``,
``--corner tt --samples 2``) reads 1051 ppm of FS from a line. Run again by
hand with reltol 1e-5 and 1e-6, its ten steps agree with reltol 1e-4 within
1 µV, so the residue is the circuit's and not the solver's. Fitted with
separate gains for the input and the reference, the largest residue falls from
274 µV to 127 µV of U1 (the reference's gain reads 0.1 % below the input's);
no term in the previous step's input, decision, output or size brings it below
72 µV.

Bottom plates coupled to the summing nodes
------------------------------------------

The residue above is not a nonlinearity. On the layout drawn before 8e8b7ba,
each bottom plate of Cs1 has 1.11 fF of wiring to its own summing node
(``Cw6`` and ``Cw915`` of the extraction), beside the switches. The summing
nodes always hold Ci1, so a bottom plate's move reaches U1 in both phases. The
linearity bench reads U1 late in phase 1, after the bottom plates have jumped
from the last reference to the next input, so each step carries
Cc/Ci1·(x[n+1] − x[n]), about 1.3e-4 of the input's change. The bench's line
cannot hold a term in the next step's input, and reads it as a bend and as a
reference gain 0.07 % below the input's.

The runs below are the linearity deck of seed 1 at typical, except where a
seed is named. The extracted ones come from ``signoff sim signoff/elvos.toml
linearity --corner tt --samples 2``, the others are that deck run by hand on
the schematic or with one change.

.. list-table::
   :header-rows: 1

   * - Run
     - From a line
     - Separate gains
     - With the next input
   * - Schematic, 8e8b7ba
     - 48 ppm
     - 5.7 µV
     - 5.6 µV
   * - Schematic before 8e8b7ba
     - 67 ppm
     - 8.7 µV
     - 7.1 µV
   * - The same with the extracted loads of the reference delay (R17)
     - 72 ppm
     - 8.8 µV
     - 7.3 µV
   * - Extracted, seed 1
     - 1051 ppm
     - 126 µV
     - 8.1 µV
   * - Extracted, seed 2
     - 1006 ppm
     - 124 µV
     - 6.2 µV
   * - Extracted, seed 1, the steps in reverse order
     - 995 ppm
     - 89.6 µV
     - 9.7 µV
   * - Extracted, seed 1, without ``Cw6`` and ``Cw915``
     - 55 ppm
     - 10.9 µV
     - 8.1 µV

The schematic, the late reference turn-off of R17 and a leak in proportion to
U1 (ota1's finite gain) each stay near 10 µV. On the extraction, a term in the
next step's input brings the residue from 126 µV to 8.1 µV, with a coefficient
of −1.06e-4 V of U1 per FS of input (−1.03e-4 for seed 2) against
−1.11 fF/8.0 pF·0.8 V = −1.11e-4 from the extracted capacitance, and the
reference's gain then reads 0.003 % below the input's. A cubic in x − y
fitted to the same extracted steps reads k2 = −4.2e-4 and k3 = 2.6e-5 in the
bench's order and k2 = 3.6e-4 and k3 = −2.9e-4 in reverse, so no curve of the
level explains it. Removing the two capacitors alone brings the bench's figure
from 1051 ppm to 55 ppm.

Over one cycle of the modulator the two moves add to Cc·FS·(Y1[n] − Y1[n−1]),
a first-order shaped term about 5e-4 of the step, which the loop keeps far
below its noise. The model now carries it as ``coupling1``: U1 moves by
coupling1·(x − Y1[n−1]·FS) after each decision and by coupling1·(Y1·FS − x) in
phase 2. The model bench takes ``coupling1``, ``ref_gain1``, ``nonlin1_k2``
and ``nonlin1_k3`` from a transfer deck of its own (``transfer_deck`` in
``tcl/blocks.tcl``): six steps of integ1 with bench phases, U1 read late in
both phases, the jumps into phase 1 fitted first and the phase-2 steps then
fitted with separate gains, a square and a cube. The wiring of the bottom
plates past the summing nodes is a matter for the layout that is being redrawn.

On the schematic, seed 1, the transfer deck read k2 = 3.7e-5, k3 = −2.7e-5,
a reference gain of 0.99995 and a coupling of −2.7e-6 at typical, and
k2 = −1.1e-5, k3 = −2.5e-6, 1.00005 and 2.0e-6 at slow (``signoff sim
signoff/elvos.toml model --corner tt --samples 2 --schematic``, and the same at
slow). These lie within the deck's resolution of a few 1e-5, which the
common-mode feedback's settling from the operating point sets: a third cycle
in reset moved k2 at typical from 3.7e-5 to −0.3e-5 and k3 from −2.7e-5 to
−1.6e-5, and one cycle alone left a gain error of −0.33 % where two read
−0.066 %. The deck took 15.7 s of CPU at typical and 14.3 s and 19.5 s at slow
(seeds 1 and 2), two samples at a time; run by hand on the extraction of the
layout before 8e8b7ba it took 26.7 s at typical and read a coupling of
−1.6e-4, with the jumps into phase 1 fitted within 39 µV. With seed 1's parameters
at typical the model read 81.57 dB, 81.67 dB with the extraction's coupling of
−1.33e-4 and 81.48 dB with no transfer terms at all, so these terms move the
SNDR less than the 0.1 dB by which rounding the parameters to six digits moves
the record.

Seeds 1 and 2 read 81.72 and 82.26 dB at typical and 81.65 and 81.89 dB at
slow before these changes, and 81.50, 82.31, 81.13 and 82.67 dB after them
(``signoff sim`` of ``model`` with ``--schematic``, two samples a corner). The
moves are those of one record, not of the new terms: with the earlier
parameters of slow seed 1, k2 alone set to the measured −1.1e-5 moved the SNDR
from 81.65 to 81.33 dB, the model's own seeds 1 to 4 read 81.65 to 82.10 dB,
and the white noise of each stage now comes from three generators instead of
one.

Stage 1 also settles from the turn-on of its reference switches now, not
from the rise of p2. The clock deck drives integ1 from the clock generator and
reads the delay from p2 to each of ``dpp``, ``dpn``, ``dnp`` and ``dnn``: 8.8
to 8.9 ns at typical and 10.5 ns at slow for seed 1 on the schematic. At slow
the operating points of the clock and transfer decks fall back to a transient
run with every gmin factor. Both decks start in reset and read nothing before
a phase of the clock has set every node, so they take that fallback, which the
held-phase network still refuses.

Summing nodes beside the Cs1 bottom plates
------------------------------------------

On the layout before this change each Cs1 bottom plate had 1.115 fF to its own
summing node (``Cw62`` for botp and sump, ``Cw23`` for botn and sumn) and
0.066 fF to the other one. The linearity bench read 1004 ppm of FS from a line
at typical.

Cause: Magic counts fringe capacitance out to 8 µm from an edge. Trial
extractions with the nets cut apart split the 1.115 fF into 0.67 fF from the
Cs1 plates to the Ci1 units above and below them, 0.36 fF from the TopMetal2
spines of the Ci1 top plates, which crossed the Cs1 row 3 µm from each Cs1
plate, and 0.09 fF from the metal4 spines of the bottom plates where they
passed the gaps between Ci1 units.

Fix: no wire of a summing node comes within 8 µm of a Cs1 bottom plate, and the
units and their order are unchanged.

- The Ci1 top plates of rows 0 and 1 are taken down to their bus and stop
  8 µm short of Cs1.
- Rows 3 and 4 of each half join two TopMetal2 lines, each midway between the
  gaps of its row, which drop to the buses over the dummy columns.
- Each Cs1 top plate is taken from the centre of its column, the only place
  8 µm clear of the next column's Cs1.
- The Cs1 bottom plates are contacted inside their own margin, with no tab
  into the gap, and run on metal3 under a vss strip on metal4 up to the top
  dummy row.

The trim's TopMetal2 lands 5 µm further left to make room for the outer drop,
and the vss plane under the summing buses follows their longer ends.

.. list-table:: Extracted coupling, fF
   :header-rows: 1

   * - Nets
     - Before
     - Wiring kept clear
     - Cs1 row apart
   * - botp and sump, botn and sumn
     - 1.115
     - 0.595
     - 0.0999
   * - botp and sumn, botn and sump
     - 0.066
     - 0.002
     - 0.002
   * - botp and topp, botn and topn
     - 5.753
     - 5.537
     - 5.572
   * - botp and topn, botn and topp
     - 0.693
     - 0.623
     - 0.623
   * - sump and sumn
     - 41.4
     - 63.9
     - 64.5
   * - sump and vss
     - 62.7
     - 94.4
     - 97.2

The summing nodes keep 0.161 and 0.220 fF to p1e and 0.143 and 0.176 fF to p2e,
as before, and gain 0.001 fF to p1. The linearity bench now reads 573 ppm
(``signoff sim signoff/elvos.toml linearity --corner tt``), integ1 settles in
134.1 ns at slow against 133.8 ns before, and the ``phases`` deck reads the
same gaps within 3 ps.

The 0.595 fF that the wiring left lay between the margin of each Cs1 bottom
plate, 0.6 µm wide outside its MIM, and the top plates of the Ci1 units 1.3 µm
away. In Magic's model only a MIM plate between those two layers would shield
it, so nothing drawn in the gap helps. The Ci1 rows therefore stand 4.035 µm
further from the Cs1 row, above and below alike. That is the least space that
holds each bottom plate under 0.1 fF to its own summing node (0.1001 fF at
4.03 µm and 0.1010 fF at 4 µm). The columns, the dummy ring and the centroid
of every capacitor are unchanged, and the array is 8.07 µm taller. The last
column of the table is that extraction, which also has the hold delay of the
reference gates drawn. The linearity bench then reads 120 ppm, against 573 ppm
with the wiring kept clear, and integ1 settles in 134.2 ns at slow.

With 2 ns as its step limit the ``phases`` deck stopped at 134 ns at slow on
this extraction, with the timestep too small while the first comparator
resolved on the rising supply. Its limit is now 1 ns, and a corner takes 210 to
224 s.

Noise split on the extracted integ1
-----------------------------------

``signoff sim`` of the model bench at typical with integ1 extracted printed
"ota1 and bias 0.00 % of the white variance" for stage 1, where the schematic
gave most of it to ota1, and the share table then showed kT/C of stage 1 at
1.30e-10 V² and ota1's white noise below zero.

Cause: the split found the amplifier's devices by the instance path
``.xinteg1.xota_`` in the names of ngspice's noise vectors. An extraction is
flat and Magic numbers its devices (``x0`` to ``x635``), so only the bias cell
matched, and a group that is not empty passed the check.

Fix: the amplifier's devices are those with a drain, gate or source on one of
its own nets, which a flattened schematic names with the instance's prefix and
the layout labels the same way (``xota_tail``, ``xota_foldp`` and the rest);
each of ota1's 33 devices of the schematic touches such a net. Every pattern
of the split must now name a device, so a device that the noise table lacks
fails the bench. The same sample then read 89.49 % for ota1 and its bias, and
the share table kT/C of stage 1 at 1.29e-11 V² and ota1's white noise at
4.11e-11 V². Tests ``blocks_amplifier_*`` and
``blocks_noise_devices_unmatched`` hold the rule.

Offset windows read before the settling after reset
---------------------------------------------------

In the clean-clone ``.ci/run`` of 1af2b00 the offset bench failed seeds 5 and
13 at typical: the code-0 window read after the trim step's code-8 window
differed from the first code-0 window by 0.098 and 0.082 mV, against the
bench's repeat limit of 0.05 mV, so neither sample reached a code and their
slow and fast samples failed with them.

Cause: the first window followed only one cycle of settling after reset. Run
by hand on the same headers (the bench alone, seed 5 at typical), the first
window read −0.1588 mV after one cycle, −0.1906 mV after two and −0.2350 mV
after four, while the later code-0 window stayed near −0.257 mV; seed 13 read
−0.0474 mV after one cycle and −0.1070 mV after four. Part of the integrator
settles over several cycles after reset, more slowly than when one cycle was
chosen on seeds 1 and 2 at slow (0.014 mV); the part of the circuit that sets
it was not traced.

Fix: the bench settles four cycles after reset before its first window. The
same two headers then repeat within 0.012 and 0.027 mV.

Start-up at fast on the extraction (open)
-----------------------------------------

In the clean-clone ``.ci/run`` of 1af2b00 the start-up deck at fast with
integ1 extracted stopped with "timestep too small" at 2.83479 µs, "trouble with
node vdd_bench", 0.26 of a period into cycle 8, where phase 2 begins. The deck
then computed its figures from the cut record and printed 26 cycles with
output common modes of 0.155 V, which the row read as a miss rather than as a
run that failed.

What was found: the same deck run by hand to 2.8347 µs with every node saved
shows only the clock generator's ordinary edges at its last points (its delay
node falling at 0.5 V/ns), so the node or event that fails was not found. The
same deck with the schematic integ1 runs through at fast and settles in
4 cycles (``signoff sim signoff/elvos.toml startup --corner fast
--schematic``, 2026-12-24), and the extracted deck run by hand with a largest
step of 2 ns in place of 4 ns runs through and reads 9 cycles, with output
common modes of 0.635 V. The stop therefore depends on the sequence of steps;
the deck keeps its 4 ns until the stop is traced.

The clean-clone ``.ci/run`` of 832d7a8 stopped at the same time. Run again by
hand to 2.8347 µs with the latch, set-reset and output nodes of both
comparators saved, the comparators had decided in every phase 1 (latch
outputs at the rails, no state left between them), so the stop is not a
metastable decision. The bench's CLK ends its fall at 2.8340 µs; the supply
current then rises to 0.67 mA while the clock generator's first stages switch,
and the stop falls 0.76 ns after the end of that edge, about 0.6 ns before p1
begins to fall, in the quiet part of the cycle that the earlier cycles pass
through. The node lies in the clock generator's path from CLK to p1 or in
what p1 drives on the extracted integ1; it is not named yet.

Fix so far: the deck checks that its run reached its end and otherwise prints
no figure and exits with an error. The stop itself is on the pending list.

Operating point of the held integrators at the swing (open)
------------------------------------------------------------

The clean-clone ``.ci/run`` of 832d7a8 failed the model row: 6 of its 60
samples gave no value.

- Fast seed 7: the block simulation that holds both integrators in phase 2
  reached 0.2978 V for stage 1's swing of 0.30 V after its one correction of
  the offset source, and the bench refuses a swing more than 2 mV off. The
  output moves by about −20 times the offset source, and at that seed the
  slope differs enough that one correction is not enough. Fix: the deck makes
  up to three corrections while a stage misses its swing by more than 1 mV.
- Typical seeds 7, 11, 16 and 20 and slow seed 19: at the positive end of
  the swing the operating point fell back to a transient run with the
  default gmin step factor and with 3, 5 and 2, and that run left stage 1 at
  0.70 V (26 dB of gain) or at −0.20 V for 0.30 V. With ``itl1=500``, or with
  50 gmin and source steps as well, typical seed 7 still fell back. A DC
  sweep of stage 1's offset source from balance to −26 mV, run by hand on
  typical seed 7, moves U1 from 0.042 V to 0.302 V along a smooth line in
  9 s, and a plain ``op`` at the swing reaches 0.3007 V by source stepping;
  it is the ac analysis that follows, which computes its own operating
  point, that falls back. So the circuit has the operating point that the
  bench asks for, and the solver does not find it from scratch.

Cause, so far: each analysis of ngspice starts its operating point from the
devices' initial junction voltages, and the held network (10 GΩ feedback,
1 TΩ shunts) leaves Newton a poorly conditioned start from which gmin and
source stepping reach another state or none.

A trial by hand on typical seed 7 shows a way: the DC sweep's last point,
written out and given back as a ``.nodeset`` for every node, lets both the
``op`` at the swing and the ac analysis after it converge at once (0.3006 V,
69.2 dB, no fallback, 2.9 s). The nodeset is only Newton's start, so the
operating point it finds is the circuit's own.

Not mended yet: the bench is to reach each swing by such a sweep and start its
analyses there, which splits the held-phase deck into one deck for balance
and one for each end of the swing. The model row is on the pending list until
then.

