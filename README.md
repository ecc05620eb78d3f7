# Elvos

Elvos is a second-order switched-capacitor delta-sigma modulator hard macro for
IHP SG13G2, built on sg13_lv devices for 1.14 V to 1.26 V and 0 °C to 70 °C. Two
single-bit first-order stages form a 1-1 cascade, and a digital combiner cancels
the first stage's quantization noise, which leaves second-order shaping. It aims
at 78 dB SNDR in a 10 kHz band at a 2.56 MHz clock (oversampling ratio 128), with
a differential full scale of ±0.8 V set by the bench reference.

```
 VINP/VINN ──► integ1 ──U1──► comp1 ──Y1──┬──────────────► combiner ──► Y[2:0]
   (Cs1 2 pF)   a = 0.25        ▲         │                  ▲
   trim ◄─ TRIM[5:0]            │ DAC ◄───┘                  │
                       U1 ──────┴──► integ2 ──U2──► comp2 ──Y2┘
                               c = 0.8, ca = d = 0.2  DAC ◄─┘
 CLK ─► clkgen ─► phases     IBIAS ─► bias     VREFP/VREFN ─► ladder ─► VCMO, VCMI, trim levels
```

Every analog block is a transistor-level SPICE subcircuit on the kit's devices,
and the combiner is synthesisable SystemVerilog. The first integrator is drawn
in Magic (`layout/integ1.tcl`), and every simulation of it uses its extracted
netlist. In the tracking run the
combiner runs inside the transistor simulation, through ngspice's d_cosim and
Icarus Verilog, so the tracking figure is read from the combined output Y of the
whole cascade rather than from either bitstream. Y stays on the combiner's
event nodes there, and the bench reads it with ngspice's `eprint`.

## Results

A figure at three corners is given as typical / slow / fast. "Extracted" means
that the first integrator is its extracted layout (capacitance only) and the
other blocks are schematics; the sign-off table labels these rows "met on the
schematic", and its notes say that ota2, the comparator, clkgen and bias are
simulated from their SPICE netlists. The figures come from the clean-clone
`.ci/run` of commit 29cfbe8 on 2026-12-25 (114.1 min wall on 8 cores, one
ngspice thread a run), read from its sign-off output, its table and its bench
logs, except where a row names another run. That run ended with SIGNOFF OPEN for the macro,
with the model row and the start-up row on the pending list, and SIGNOFF PASS
for the first integrator alone.

| Row | Limit | Typical / slow / fast | Source | Bench | Status |
|---|---|---|---|---|---|
| Tracking of −6 dBFS DC, sinc² mean of Y over 128 cycles after 16 | ≤ 1 % FS (typical) | 0.0255 % FS | extracted | `track` | met |
| Tracking at every corner | ≤ 1.5 % FS | 0.0255 / 0.0226 / 0.0255 % FS | extracted | `track` | met |
| Cancellation ratio, \|k − 1\| with k = c·a/d (own row) | ≤ 0.5 % | 0.092 / 0.109 / 0.093 % | extracted | `track` | met |
| Stage coefficients a, c, ca, d at typical, fitted over the 128 cycles | 0.25, 0.8, 0.2, 0.2 | 0.24984, 0.79936, 0.19987, 0.19989 | extracted | `track` | printed |
| Lowest top plate of either integrator while converting (own row) | ≥ −0.1 V | 0.169 / 0.152 / 0.172 V | extracted | `track` | met |
| Power, all four pins | ≤ 360 µW (typical) | 296.7 / 281.8 / 311.0 µW | extracted | `track` | met |
| Model against transistors, weighted DC tracking | ≤ 0.5 % FS | 0.0000 / 0.0481 / 0.0000 % FS | model and extracted | `track` | met |
| Tracking with the reference impedance doubled (20 Ω) | (R5) | 0.0011 % FS, 0.7988 V at the pins (`make track-doubled`, 2026-12-23, over 100 cycles, before the reference gating of 2026-12-24) | extracted | `make track-doubled` | printed |
| Offset after trim, 20 seeds, worst | ≤ 0.5 mV | 0.209 / 0.226 / 0.417 mV over all 60 samples | extracted | `offset` | met |
| Offset before trim, 20 seeds, worst | reported | 2.851 / 2.951 / 2.668 mV | extracted | `offset` | stretch, printed |
| Trim step over eight codes, measured mid-run at typical | 0.3 to 0.5 mV (bench check) | 0.432 to 0.442 mV | extracted | `offset` | met |
| Settling of integ1, largest step | ≤ 150 ns | 95.8 / 134.2 / 88.5 ns | extracted | `settle` | met |
| End of slewing on that step | (R1) | 41.0 / 44.4 / 37.2 ns | extracted | `settle` | printed |
| Lowest summing node or top plate on that step (own row) | ≥ 0 V | 0.098 / 0.086 / 0.100 V | extracted | `settle` | met |
| Stage-1 coefficient error (own row) | ≤ 0.2 % | 0.060 / 0.185 / 0.054 % | extracted | `settle` | met |
| Reference switch off before p1e rises, least gap (own row) | ≥ 1 ns | 3.00 / 3.89 / 2.67 ns | extracted | `phases` | met |
| Reference switch on after p1 falls, least gap (own row) | ≥ 1 ns | 3.49 / 4.60 / 3.01 ns | extracted | `phases` | met |
| Decision change to a reference switch on, least margin (own row) | ≥ 1 ns | 3.74 / 5.00 / 3.19 ns | extracted | `phases` | met |
| Reference gates beyond the rails, most | (R18) | 15.8 / 18.5 / 17.0 mV | extracted | `phases` | printed |
| Phase margin of integ1, worse phase | ≥ 60° | 88.3 / 87.9 / 84.7° | extracted | `stab1` | met |
| CMFB phase margin of integ1 | ≥ 45° | 86.4 / 82.6 / 89.0° | extracted | `stab1` | met |
| ota1 gain at balance / at ±0.30 V | (R12) | 72.4 / 69.3 / 73.2 dB at balance, 68.9 / 60.2 / 70.8 dB at the swing | extracted | `stab1` | printed |
| Phase margin of integ2, worse phase | ≥ 60° | 81.8 / 81.9 / 79.4° | schematic | `stab2` | met |
| CMFB phase margin of integ2 | ≥ 45° | 79.9 / 84.0 / 77.4° | schematic | `stab2` | met |
| ota2 gain at balance / at ±0.32 V | ≥ 60 dB (R4, R12) | 71.5 / 69.2 / 71.9 dB at balance, 67.3 / 62.0 / 69.0 dB at the swing | schematic | `stab2` | printed |
| Start-up, cycles after the supply is up | ≤ 16 | 6 / 7 / no figure | extracted | `startup` | open: the deck stops at fast |
| Stage-1 charge transfer at typical, from the tracking bench's model block (no mismatch) | reported, for the model | input gain −0.0336 % from a·FS, jumps into phase 1 fitted within 31.8 ppm of a·FS | extracted | `track` | printed |
| Extracted integ1 alone: settling (integ1 configuration) | ≤ 150 ns | 95.8 / 134.2 / 88.5 ns | extracted | `settle` | met, DRC and LVS clean |
| Model SNDR at −6 dBFS over 10 kHz, 20 seeds, worst | ≥ 78 dB | 80.64 / 80.35 / 80.34 dB over the 55 samples that gave a value | model | `model` | open: 5 of 60 samples give no value |
| The same, stretch goal | ≥ 84 dB | 80.34 to 83.05 dB over the same 55 samples | model | `model` | stretch, missed |
| Combiner against the model, mismatched outputs | 0 | 0 of 35898 | RTL and model | `logic` | met |
| Unknown output bits after reset | 0 | 0 | RTL | `logic` | met |
| Combiner through the stock flow: violations, slack at slow / fast | 0, ≥ 0 ns | 0, 0.323 / 0.106 ns | routed netlist | `flow` | met |

The offset rows come from 20 mismatch samples at each corner, with the trim
code found at typical for each sample and held. Between typical and fast the
offset of a sample moves by up to about 0.3 mV, mostly through the mismatch of
ota1's boost amplifiers while the sinks sit near the edge of saturation at fast
(see the design notes), and a code leaves up to half a step of 0.44 mV. The
worst sample after trim is seed 2 at fast, 0.417 mV, the sample whose code,
−7, is the largest in magnitude.

The model rows come from the 20 samples a corner of the same run, with integ1
extracted. Five of the 60 samples (typical seeds 7, 11, 16 and 20, slow seed
19) gave no value, because the block simulation that holds both integrators in
phase 2 finds no operating point at the positive end of stage 1's swing (see
the design notes); the pending list holds the row. The curves come from `make
model-sweep` on the worst sample of the run of 2026-12-23 (fast, seed 10).

### Model

`model/elvos_model.sv` is a real-number model of the cascade in
SystemVerilog, run in Icarus. Each cycle it updates both integrators with their
coefficients, with the pole error of a DC gain that falls with the output level
between its balance and swing values, the part of the step left unsettled by
slewing and a single pole at the end of phase 2, kT/C noise of every sampling
event, each OTA's thermal noise and a flicker noise built from seeded first-order
sections a decade apart, and the combiner's equation. Every noise source has a
seeded generator of its own. The first stage moves a·FS·(x − g·y + k2·v² + k3·v³)
with v = x − y and g the reference's gain against the input's, and the wiring
from each bottom plate of Cs1 to its summing node moves U1 by a fraction of the
bottom plates' change in both phases (see the design notes). Its settling starts
when the last reference switch turns on, not at the start of phase 2.

The model bench takes its parameters from block simulations of the same corner
and mismatch sample: the capacitance of every Cs, Ci, Ca and Cd unit with the
sample's mismatch (so a seed's ratios reach a, c, ca and d), the reference at
the pins, each OTA's gain at balance and at its stage's swing, the phase-2 time
constant from the loop's crossover and the slew rate from the tail current into
the load, the noise from `.noise` of each integrator held in phase 2 (split by
device between the OTA with its bias and the rest of the network), the length
of phase 2 and the delay from the rise of p2 to the last of integ1's reference
gates from the clock generator driving integ1, and g, k2, k3 and the coupling
from a transient of integ1 alone over six steps. The noise figures are
estimates, because ngspice has no periodic noise analysis. The bench prints
every parameter, writes them to `model.params` in its run folder and then
prints the SNDR of a −6 dBFS sine at 2.93 kHz over 2¹⁶ samples, with the
in-band noise of each source. Each comparator's
offset comes from a bisection of its threshold in a deck of the two comparators
alone (nine trials of two clock periods over ±64 mV, which end within
0.25 mV), with the sample's seed; that deck draws from the sample's
distribution, not the macro's own devices.

The noise of each source comes from runs of the model over the same record
with that source alone on, less the run with every source off. Quantization is
the run with every source off and the sample's stage 1 made ideal (a = 0.25,
ca = d = c·a, no gain, settling or transfer error), and leak is what the
sample's own parameters add to it. Sources interact through the quantizer,
whose error changes with the noise that is on, and each term carries the
record's spread of a few 1e-11 V², so a small term can read negative and the
terms need not add up to the whole run's noise. Seed 1 at typical with integ1
extracted (`signoff sim signoff/elvos.toml model --corner tt --samples 2`,
2026-12-24, at 1af2b00) printed:

| Source, in-band at −6 dBFS | V² at the input | Share of the sum |
|---|---|---|
| kT/C of stage 1 (estimate from .noise) | 1.29e-11 | 3.0 % |
| kT/C of stage 2 (estimate from .noise) | −1.11e-11 | −2.6 % |
| ota1 white (estimate from .noise) | 4.11e-11 | 9.4 % |
| ota1 flicker (estimate from .noise) | 2.47e-10 | 56.5 % |
| ota2 white (estimate from .noise) | 8.44e-12 | 1.9 % |
| ota2 flicker (estimate from .noise) | 3.01e-12 | 0.7 % |
| Summing-node current (estimate from .noise) | −2.58e-11 | −5.9 % |
| Quantization | 1.12e-10 | 25.6 % |
| Leak of stage 1 | 4.94e-11 | 11.3 % |
| Sum | 4.36e-10 | |
| Whole run, 81.40 dB | 5.81e-10 | |

The terms add up to 75 % of the whole run here. ota1's flicker noise takes more
than half of the sum, ten times the 2.5e-11 V² that the architecture's noise
budget allows it, which is why the model stays near 80 to 83 dB where that
budget gives 84.1 dB. The same run before 1af2b00 counted ota1's
white noise as the switches' (kT/C of stage 1 at 1.30e-10 V², ota1 white below
zero), because the devices of the extracted integ1 carry only numbers; the split
now finds ota1's devices by its labelled nets.

The charge-transfer row above is not a nonlinearity. On the layout drawn before
9f9a36b each bottom plate of Cs1 had 1.11 fF of wiring to its summing node, so
U1 moved with the next input as well, which a line read as 1051 ppm; with that
term the residue is 8 µV of U1, as on the schematic (see the design notes). The
layout of 9f9a36b moves the Ci1 rows 4.035 µm from the Cs1 row, which leaves
0.0999 fF, and the model still carries the term with the coupling that the
transfer deck reads.

With ideal parameters the model reads 89.0 dB at −6 dBFS, against 88.2 dB from
the textbook in-band noise of second-order shaping of a single-bit quantizer at
OSR 128, and a first-stage coefficient off by 5 % adds the noise that
(1 − k)²·σe²·π²/(3·OSR³) predicts within 1 dB. Both are cases of `make test`.
`make model-sweep` sweeps the input level at the worst sample of a sign-off run.
Its last run, on 2026-12-23, took the worst of that day's 60 samples (fast,
seed 10) and gave the curve in `doc/model_sndr_level.png`: 80.15 dB at −6 dBFS, 85.00 dB at
−1 dBFS and 85.99 dB at 0 dBFS, with no failure.

### Tracking at other DC levels

`make track-levels` runs the tracking bench at typical at nine DC levels from
−0.8 to 0.8 FS, −6 dBFS (0.501187 FS) among them, and prints for each the
tracking error, the model's gap from the same start, the fitted coefficients
and the lowest top plate. With the schematic integ1 (`signoff sim` of `track`
with `--schematic` at the nine levels, 2026-12-24, with the configuration's
present truncation tolerance) every level ran through, with tracking errors of
0 to 0.0481 % FS, lowest top plates of 0.086 to 0.152 V and |k − 1| of 0.061
to 0.074 %; that run's table of each level was not kept. Before the
configuration kept ngspice's own truncation tolerance for decks with XSPICE
devices, two of five levels stopped (see the design notes). With integ1
extracted the nine levels have not run to their end: the first run reached the
tracking bench's former 60 min time-out with twenty ngspice runs on 8 cores,
and the second was stopped to free the cores for CI. The pending list holds
this run.

### Crossings

`make crossings` runs the shortest bench of each block, with integ1 extracted,
at the crossings of the specification's ranges that CI does not run. The table
holds that run of 2026-12-23, with three benches run again as said below. It
predates the reference gating, the hold of the reference gates and the
comparators' clock of 2026-12-24, and the crossings have not been run on the
circuit since (a run started on 2026-12-24 was stopped to free the cores for
CI); the pending list holds this.

| Crossing | Settling | Lowest summing node | Coefficient error | PM integ1 / CMFB | PM integ2 / CMFB | ota1 / ota2 gain at swing | Start-up |
|---|---|---|---|---|---|---|---|
| ss, 70 °C, 1.14 V | 123.8 ns | 0.056 V | 0.136 % | 90.7 / 86.5° | 82.2 / 84.9° | 56.7 / 54.0 dB | 7 cycles |
| ff, 0 °C, 1.26 V | 87.4 ns | 0.156 V | 0.005 % | 85.3 / 88.3° | 81.2 / 79.3° | 72.0 / 70.9 dB | 6 cycles |
| ff, 70 °C, 1.14 V | 93.1 ns | 0.148 V | 0.121 % | 85.5 / 89.2° | 79.6 / 78.5° | 58.2 / 54.6 dB | 9 cycles |
| ss with bcs passives | 117.7 ns | 0.101 V | 0.180 % | 86.4 / 82.8° | 80.9 / 84.9° | 60.2 / 62.0 dB | 7 cycles |
| ff with wcs passives | 108.1 ns | 0.130 V | 0.014 % | 85.7 / 88.9° | 80.6 / 77.0° | 70.8 / 69.0 dB | 11 cycles |

In that run three benches gave no figure. The settle deck at ff, 0 °C and
1.26 V and the startup deck at ff with wcs passives stopped with "timestep too
small" just after a CLK rising edge, naming the supply node, and stab2 at ff,
0 °C found no DC operating point (its bench refuses the transient fallback).
These were simulator stops, not a block that stopped working. The three were
run again on 2026-12-23 with `signoff sim benches/crossings.toml` after the
settle and startup decks gained `cshunt=1e-15` and the loop-gain deck its 1 TΩ
node shunt, and the table holds those figures. Every figure that the
crossings gave meets its row. At both hot crossings with 1.14 V the OTAs keep
only 54 to 58 dB at the largest swing, because the PMOS cascodes run out of
headroom at the high output; that is above the 52 dB that the binding SNDR row
needs from stage 1, and below the 66 dB that the stretch row assumes.

The rows that are not met yet, and every part that is not built yet, are listed
with their reasons in `signoff/pending`, which CI prints.

## Running it

The project needs the `signoff` command, which judges every figure against the
specification's limits. Only a run that ends with SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine with the tools below, these two commands do the main work:

| Command | What it does |
|---|---|
| `make track` | the main job: the whole modulator converting a −6 dBFS DC input at the typical corner, with the combined output's sinc² mean, the fitted stage coefficients and the power |
| `make test` | the tests of the measurement code (sinc² mean, trim search, offset, coefficient fit, line fit, transfer fit, reference delay, noise split by device, netlist editing, ngspice pipe, spectrum, SNDR and the model's noise shares) and of the real-number model against the textbook noise of second-order shaping |

`.ci/run` installs what it uses, builds the combiner, draws the first
integrator (`make layout`), runs `signoff run` on every configuration in
`signoff/`, prints the pending list and then runs `make test`, whose last line
counts the passed and failed tests. Other targets are `make settle` (the
settling deck at every corner), `make crossings` (the short benches at the
crossings, figures in `build/signoff/crossings/spec/table.md`), `make
layout-png` (the picture of the layout in `doc/`), `make track-doubled`
(tracking with the reference impedance doubled), `make track-levels` (the
tracking run at typical at nine DC levels from −0.8 to 0.8 FS, figures in
`build/signoff/track_levels/spec/table.md`), `make model` (the real-number
model in Icarus), `make model-sweep` (the model's SNDR against input level at
the worst sample of the last sign-off run, outside CI), `make plots` (the
datasheet's curves from the last sign-off run and the sweep) and `make signoff`.

The tools are those of the machine: ngspice 45 with the XSPICE d_cosim model and
Icarus Verilog 13 (its libvvp is what d_cosim loads), Magic 8.3, KLayout 0.30
with its Python module, tclsh 8.6, GNU make, Yosys, OpenROAD and OpenSTA with
the OpenROAD flow scripts under `$FLOW_HOME`, ImageMagick's `convert` for the
curves, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs `tcl` and
`make` from Debian when they are missing, and stops when any other of these
tools or the flow's ihp-sg13g2 platform is not there.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 V to 1.26 V |
| VINP, VINN | analog in | differential input, common mode 0.6 V, ±0.8 V full scale |
| VREFP, VREFN | analog in | bench reference, 1.0 V and 0.2 V, at most 10 Ω with its decoupling |
| IBIAS | analog in | 10 µA sunk into the macro |
| CLK | digital in | 2.56 MHz, 50 % duty; high is phase 1 (sample), low is phase 2 (integrate) |
| RST | digital in | active high; clears both integrators and the combiner |
| TRIM[5:0] | digital in | two's-complement offset trim, 0.4 mV a step |
| Y1, Y2 | digital out | stage bitstreams, 1 for +1 |
| Y[2:0] | digital out | combined output, two's complement, −3 to +3 |

## Blocks

| File | Contents |
|---|---|
| `spice/ota1.spice`, `spice/ota2.spice` | folded-cascode OTAs, PMOS input, gain-boosted NMOS cascodes, switched-capacitor CMFB |
| `spice/comparator.spice` | clocked regenerative latch with an SR latch, one for each stage |
| `spice/clkgen.spice` | non-overlapping phases from CLK, with early phases for bottom-plate sampling |
| `spice/bias.spice` | cascode bias voltages mirrored from IBIAS |
| `spice/ladder.spice` | eight 10 kΩ rppd steps from VREFP to VREFN, VCMI at 0.4 V and VCMO at 0.6 V |
| `spice/trim.spice` | signed six-bit cap_cmim trim array on the first integrator, driven from ladder taps |
| `spice/integ1.spice`, `spice/integ2.spice` | the two integrators with their switches, capacitors and reset |
| `spice/elvos.spice` | the modulator |
| `spice/combiner_cosim.spice` | the co-simulation wrapper of `rtl/elvos_combiner.sv` |
| `rtl/elvos_combiner.sv` | the combiner, with the release of RST synchronised to its clock |
| `model/` | the real-number model of the modulator (`elvos_model.sv`) and its testbench |
| `logic/` | the combiner's bench around the model and its Icarus reset test (`bench.sh`) |
| `flow/` | the combiner's run through the stock OpenROAD flow and OpenSTA at the slow and fast corners (`run.sh`) |
| `layout/integ1.tcl` | the first integrator drawn in Magic: the Cs1 and Ci1 units in one common-centroid array inside a ring of dummies, the trim units in a common-centroid block of their own, ota1 with its pairs interdigitated, both halves mirrored |
| `tcl/` | the sinc² mean, the trim search and the offset measurement, which a tester can run, the whole-modulator run that the tracking and tester benches share, and the fits and netlist editing of the benches |
| `benches/` | the testbenches, one for each figure of the specification, `crossings.toml` for `make crossings` and `tester.toml` for `make tester-offset` |

## Combiner logic

The combiner forms Y = z⁻¹Y1 + (1 − z⁻¹)Y2 from the two bitstreams. In the
modulator it is clocked by phase 2, so each rising edge registers the decisions
made at the start of the same cycle. RST clears the held values and Y at once,
also with the clock stopped. Its release passes through two flip-flops on the
combiner's clock, so Y stays 0 for two rising edges after RST falls, the third
edge gives Y2 alone and the fourth the full sum. The integrators are released by
RST directly, so only the output is delayed, by two periods, well inside the 16
cycles before the tracking window.

| Command | What it does | Figures |
|---|---|---|
| `sh logic/bench.sh` | runs the combiner against the real-number model on sines, DC levels and resets with the clock running and stopped, then the Icarus reset test | failures, compared, reset_unknown, reset_wrong |
| `sh flow/run.sh [folder]` | runs the combiner through the stock flow on the ihp-sg13g2 platform (default folder `build/flow`), then OpenSTA at the slow and fast corners, each with its own Liberty and a 5 % derate | violations, slack_slow_ns, slack_fast_ns |

The combiner bench compares Y with the model's y a quarter period after every
edge, and allows for the synchroniser's two edges after each reset. Any unknown
bit counts as a failure. The flow counts the detailed router's DRC, the antenna
check and the KLayout minimal deck's shape rules. The deck's density rules judge
a whole chip and are left to the macro's fill. The kit's slow and fast Liberty
corners (1.08 V at 125 °C and 1.32 V at −40 °C) are wider than the macro's
range, and the parasitics come from the flow's nominal extraction. The port
delays are assumptions about the analog core: Y1 and Y2 change 150 to 250 ns
after the combiner's clock edge, and RST has a 20 ns bound of its own.

## Offset trim on a tester

`trim_search` in `tcl/trim_search.tcl` takes its measurement as a command prefix
that returns the offset in mV at a given TRIM code, so the same procedure runs
on a tester and in the testbench. The testbench measures the drift of the first
integrator. A tester sees only Y, so its measurement is `offset_from_output`: the
sinc² mean of Y with both inputs at common mode, times the full scale. On the
ideal 1-1 cascade (a = ca = d = 0.25, c = 1, worked in a short script outside
the project), a sinc² mean of 512 samples after 16 reads 41 offsets from
−2.2 to +2.2 mV, each from three starting states, within 0.037 mV, and 256
samples within 0.15 mV; Y1 alone, a first-order bitstream, needs about 20 000
samples for the same error.

`make tester-offset` (outside CI, `benches/tester.toml`) compares the two on the
transistors, two seeds at typical: the offset bench's drift at code 0, and the
sinc² mean of Y over 512 cycles of the whole modulator at code 0 with both
inputs at common mode, and holds the gap to 0.05 mV. Its first run, at
84d1d09 on 2026-12-24, read 1.148 and 0.134 mV from the drift of seeds 1 and 2,
but every one of the whole-modulator records stopped with "timestep too small"
before its end (seed 1 at 70.0 µs with the gear method and 5.96 µs with the
trapezoidal one, seed 2 at 35.3 µs and 41.9 µs), so no comparison came out of
it, and the pending list holds the run.

## CPU time

Each run uses one ngspice thread. The figures are the CPU time of the ngspice
processes. The tracking run and the offset samples were timed by running them
alone with `signoff sim`, while other work shared the machine; the model
samples ran 8 at a time on the 8 cores.

| Run | Measured | Budget (R6) |
|---|---|---|
| One tracking run at slow, 126 cycles of the whole modulator | 25.6 min (1534 s), `signoff sim` of `track` at slow on 2026-12-23 | 10 min |
| One offset sample at slow, a typical search and two windows at the corner, in two transients | about 150 s: two samples one at a time took 333 s, one of them restarted once, `signoff sim` of `offset` at slow on 2026-12-23 | 1 min |
| One model sample at slow, block simulations and the model | 114 s and 126 s for seeds 1 and 2 on the schematic, two at a time beside other runs, `signoff sim` of `model --schematic` at slow on 2026-12-24 (held-phase network 42 s and 36 s, clock generator with integ1 15 s and 16 s, transfer deck 14 s and 20 s, comparators 3 s and 5 s, ten model runs for the noise split 40 s and 50 s), where the same samples took 58 s and 57 s before the transfer deck, the clock deck's integ1 and the noise split; 83 s and 92 s with integ1 extracted before those changes (held-phase network 70 s and 80 s) | 1 min |
| The whole `.ci/run` on a clean clone | 114.1 min wall on 8 cores (823 min of user CPU), commit 29cfbe8 on 2026-12-25, with under 1 min of CPU run by hand beside it; 108.6 min (777 min of user CPU) for 832d7a8 the same day, with one 4 min run beside it; 49.0 min (320 min) for b697f0e on 2026-12-23, before the tracking run kept ngspice's own trtol and averaged 128 cycles | 30 min |

The offset search runs as one transient for each header, changing the code
between windows of two cycles after four cycles of settling from reset, and starts from the code that the nominal step
of 0.4 mV predicts, so a typical search takes two to four windows where the
successive approximation took seven. The tracking run averages the
specification's 128 cycles after 16, and since the configuration keeps
ngspice's own trtol for decks with XSPICE devices (see the design notes) it
takes about twice the CPU of the run timed above. The tracking, offset and
whole-run budgets are still missed, a model sample has not been timed alone,
and the pending list says so. At 114 min on 8 cores the whole run is close to
the 120 min at which CI is cut.

## Documents

- `doc/design_review.rst`: the review of the plan, each failing case with its fix
  and the run that covers it.
- `doc/design_notes.rst`: the design failures met so far, with cause and fix.
- `doc/integ1_layout.png`: the drawn first integrator, from `make layout-png`.
