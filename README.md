# coeladder

coeladder is an 8-bit, 62.5 kS/s successive-approximation ADC for the
monitor voltages of an optical-link transceiver (temperature, supply, laser
bias and received power), over 0 to 1.0 V, on IHP SG13G2 at 1.08 to 1.32 V
and -20 to 85 C. It is an R-2R charge-redistribution converter: a 4-bit
binary cap_cmim array sets the upper nibble, and four unit capacitors driven
from the taps of a gated rhigh R-2R ladder set the lower nibble. With a
half-LSB capacitor and offset storage on the top plate, the DAC has 21 units
in place of 256, and the input reaches the comparator attenuated to 16/21.
The ladder runs only in the cycles that need it, so the converter stays in
the microwatt range.

## 1. Block diagram

```
            vref ──┬──────────────────────────────┐
                   │                              │
   vin ─10k─ [sampler TG] ── vin_bus        [ladder, gated]
                               │              n1 n2 n3 n4 n5
                   ┌───────────┴────────┐      │  │  │  │  │
                   │ bottom-plate switches (vin / vref / gnd / tap)
                   │ 8C 4C 2C 1C 1C(term)  4 x C_u on taps  C0 on n5
                   └───────────┬────────┘
                           top plate ──[preamp, auto-zero]──[StrongARM + NOR SR]── comp
                                                                          │
   clk, en ─────────────────────────────────[coeladder_seq (SystemVerilog)]┘── dout[7:0], drdy
```

The cells are hand-written ngspice subcircuits, one block a file.

| Cell | File | Contents |
|---|---|---|
| sampler | cells/sampler.spice | input TG, opened a few ns after az falls; drawn by layout/sampler.py |
| dac_drive | cells/dac_drive.spice | break-before-make drivers of every bottom-plate switch, ladder gate driver |
| dac_core | cells/dac_core.spice, cells/ladder.spice | 21 cap_cmim units, the gated rhigh ladder and the 30 switch transistors; drawn by layout/dac_core.py |
| preamp | cells/preamp.spice | PMOS pair, rhigh loads, constant-gm bias with start-up, T-switch auto-zero, hold capacitor; drawn by layout/preamp.py |
| latch | cells/latch.spice | PMOS-input StrongARM, NOR hold latch, local clock gating; drawn by layout/latch.py |
| coeladder_analog | cells/coeladder_analog.spice | the five cells and the estimated wire loads between them |
| coeladder_seq | rtl/coeladder_seq.sv | 16-cycle sequencer, co-simulated in ngspice through d_cosim, and taken through the stock OpenROAD flow by flow/run.sh |
| coeladder_analog_model | model/coeladder_analog_model.sv | real-number model of the analog top for the chip's simulations |

## 2. Layout

Four of the five analog cells are drawn, each by one klayout.db script in
layout/ that places the kit's PCells at explicit coordinates and writes
build/gds/CELL.gds. Every port and every net that a bench probes carries a
label on metal.

| Cell | Size | Matching and wiring |
|---|---|---|
| dac_core | 131.2 x 135.1 um | 21 units common-centroid in the inner 5 x 5 of a 7 x 7 array on a 13.6 um pitch, inside a ring of dummies; each unit on its own Metal4 line under a vssa Metal5 mesh; top plate on TopMetal2 straps, led out to the cell's top edge and labelled there; 16 equal rhigh ladder units interleaved so that a linear gradient cancels |
| preamp | 111.4 x 85.9 um | input pair as a common-centroid quad with dummies; the two rhigh loads as series halves in the order la1 lb1 lb2 la2, so that a linear gradient cancels, with dummies at the ends; mirrored auto-zero T-switches and ties; op and on with like neighbours and wiring (20.3 and 20.6 fF extracted); vx joined from the auto-zero switch to the input gates inside the cell by a Metal4 link mirrored to hold's; vx and hold on Metal3 with no clock or bottom-plate line beneath; the 1.6 pF hold capacitor beside the rows |
| latch | 21.0 x 68.7 um | StrongARM and NOR hold latch in rows mirrored about the cell's axis, the input legs wired alike so that both inputs carry the same wire; two 0.3/1 um gates at the clock gating row's ends hold bias_en under the antenna ratio |
| sampler | 25.8 x 22.1 um | input TG with its gates contacted on the inner side, beside no strap of vin or vin_bus; the delay stage at the other end, its 4.6 x 19.5 um capacitor over the delay rhigh |

![dac_core](doc/img/dac_core.png) ![preamp](doc/img/preamp.png)
![latch](doc/img/latch.png) ![sampler](doc/img/sampler.png)

`signoff/dac_core.toml`, `signoff/preamp.toml`, `signoff/latch.toml` and
`signoff/sampler.toml` sign each cell off alone (DRC, LVS, extraction and
one row on the cell), and `signoff/coeladder.toml` simulates their
extracted netlists (capacitance) in every converter bench. dac_drive stays
a schematic, and the wires between the cells are the estimated loads in
cells/coeladder_analog.spice.

## 3. Results

The datasheet (doc/datasheet.rst) gives the design choices, timing,
power and plots. The table below gives the figures of the `.ci/run` of
this revision on a clean clone. "Four drawn" means the transistors with
dac_core, preamp, latch and sampler from their layouts (capacitance
extracted), dac_drive from its schematic and the wires between the cells
estimated, so the sign-off command prints these rows as "met on the
schematic". Model figures come from the real-number model with parameters
measured on those transistors at the same corner, and sequencer figures
from its routed netlist or its RTL.

| Row | Limit | Figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| convert_typical | 1 LSB | 0 LSB | tt | convert | four drawn |
| convert_corners | 1 LSB | 0 LSB at every corner | tt, ss, ff | convert | four drawn |
| first_conversion | 1 LSB | 0 LSB in all 24 runs | tt, ss, ff, 8 codes | first_conversion | four drawn |
| offset | 3 mV | 1.165 mV (mean -0.061 mV, sigma 0.368 mV) | tt, 30 draws | offset | four drawn |
| resolve | 400 ns | 98.75 ns from the trial edge (75 ns lead, strobe to comp 23.1 ns) | ss | resolve | four drawn |
| ladder_settle | 250 ns | 127.6 ns (-20 C), 100.8 ns (85 C) | ss | ladder | four drawn |
| dnl | 0.5 LSB | 0.392 LSB (0.360 tt, 0.328 ss) | ff | model | model |
| inl (stretch) | 0.5 LSB | 0.263 LSB | ff | model | model |
| sndr (stretch) | 47 dB | 49.42 dB | ff | model | model, noise from .noise |
| model_agreement | 1 LSB | 0 LSB | tt, ss, ff | agreement | model and four drawn |
| agreement_carry (project) | 0 LSB | 0 LSB at 127.25 and 127.75 LSB | tt, ss, ff | agreement | model and four drawn |
| power | 13 uW | 10.19 uW (analog 6.30, reference 1.46, sequencer 2.43) | tt | power | four drawn, routed sequencer |
| powerdown | 300 nA | 52.3 nA | ff | powerdown | four drawn |
| autozero_pm | 60 deg | 89.0 to 95.6 deg | tt, ss, ff | autozero | preamp drawn, loop broken at the gates in a copy of its netlist |
| bias_startup | 2 us | 0.21 to 0.47 us | tt, ss, ff | startup | preamp drawn |
| sequencer_bench | 0 | 0 failures | - | sequencer | RTL and model |
| sequencer_reset | 0 | 0 unknown outputs | - | sequencer_reset | RTL and model |
| sequencer_route | 0 | 0 violations | - | sequencer_flow | routed netlist |
| sequencer_setup, sequencer_hold | 0 ns | 19.63 ns, 0.131 ns | slow, fast, 5 % derate | sequencer_flow | routed netlist |
| weights_carry_dnl (project) | 0.25 LSB | 0.069 LSB | ff | weights | four drawn |
| weights_sign, weights_sum (project) | 0.2 %, 0.1 % | 0.124 %, 0.016 % | ss | weights | four drawn |
| sampler_resistance (project) | 20 kohm | 1.81 kohm | ss | sampler | four drawn |
| sampler_opening (project) | 5 to 15 ns | 6.76 to 12.87 ns | tt, ss, ff | sampler | four drawn |
| break_before_make (project) | above 0 ns | 0.435 ns | ff | dac_drive | four drawn |
| autozero_level (project) | 0.30 to 0.43 V | 0.321 to 0.418 V | tt, ss, ff | vaz | four drawn |
| top_plate_conversion (project) | 0.1 LSB | 0.033 LSB | ff, codes 2 and 253 | hold | four drawn |
| top-plate range (project, four rows) | -0.1 V to vdda | -0.044 V lowest, 0.395 V or more below vdda | ss | convert, first_conversion | four drawn |
| offset_mean (project) | 1 mV | -0.133 mV (-0.133 to 0.070 mV) | ff | offset without mismatch | four drawn |

Each drawn cell's own configuration gives DRC 0 and an LVS match, and one
row on the cell alone, as the table below gives. The extracted wiring is
the capacitance that the extraction adds to the cell's nets.

| Cell | Row | Limit | Figure | Corner | LVS | Extracted wiring |
|---|---|---|---|---|---|---|
| dac_core | ladder_settle | 250 ns | 127.6 ns | ss | 67 devices, 35 ports | 825.2 fF, of which 56.19 fF on the top plate (45.74 fF to vssa) |
| preamp | bias_startup | 2 us | 0.475 us | ss | 47 devices, 7 ports | 328.6 fF, of which op 20.26 fF and on 20.59 fF |
| latch | latch_decision | 50 ns | 30.2 ns | ss | 41 devices, 8 ports | 143.3 fF |
| sampler | sampler_resistance | 20 kohm | 1.81 kohm | ss | 14 devices, 6 ports | 47.0 fF |

All five planted faults are caught in that run: the missing start-up
injector reads 9.95 us on bias_startup, the az line beneath the switch's
vx line 2.68 to 3.71 mV on offset_mean (nominal offset, three corners),
the b7 top plates drawn over their rims 0.44 to 0.60 LSB on
weights_carry_dnl, one b6 unit wired to the b5 line 16.2 to 16.3 LSB on
dnl, and dl held through sampling 18,335 failures on sequencer_bench. All
five configurations end in SIGNOFF PASS, and make rules finds no
violation of LU.a, LU.b, the wide-line spacing or the kit's antenna deck
on the four drawn cells. The blocks at the crossings of the operating
ranges are in doc/crossings.rst, with all four cells drawn, the review in
doc/design_review.rst and the failures met in doc/design_notes.rst.

The run took 37.6 minutes on 8 cores and 12,786 s of user and system
time, against the specification's aim of 30 minutes and a budget of
11,000 core-seconds, so a 2-core machine would need about 107 minutes of
CI's 120. Both are missed and listed in signoff/pending. The machine of
this run was slower than the one that measured 9,167 core-seconds for
the revision before: a convert part with the same circuits took 274
core-seconds here against 192 there, and a run of that earlier circuit on
this machine took as long as this one. A second clean-clone run, after
only documents and the pending list had changed, took 42.1 minutes and
14,524 core-seconds for the same runs, so the machine's speed moved by a
further eighth between the two. The first run's converter sign-off took
23.0 minutes for its rows and 11.0 for its faults. The core-seconds below
were read bench by bench from every process's CPU time, sampled every
0.5 s during that run (12,605 s in all).

| Part | Runs | Core-seconds |
|---|---|---|
| agreement (model block runs, five transistor parts and the model, three corners) | 3 | 2,792 |
| convert (three parts at three corners) | 3 | 2,469 |
| first_conversion | 24 | 2,097 |
| model (block runs and 200 draws) | 3 | 719 |
| offset (30 draws and the nominal draw at three corners) | 33 | 512 |
| power (two transient parts and the sequencer's OpenSTA run) | 1 | 449 |
| weights | 3 | 416 |
| resolve, powerdown, ladder, hold, dac_drive, sampler | 12 | 905 |
| startup, vaz, autozero, sequencer, sequencer_reset, sequencer_flow | 12 | 31 |
| faults: b6 on the b5 line (model at three corners) | 3 | 649 |
| faults: b7 over its rims (weights at three corners) | 3 | 406 |
| faults: az beneath the switch's vx line (nominal offset at three corners) | 3 | 57 |
| faults: start-up injector missing, dl held | 4 | 30 |
| make bench-test (ladder and resolve on four copies, output word) | 5 | 515 |
| make measure-test (offset search on transistors, stand-in decks and reports) | - | 136 |
| dac_core, preamp, latch and sampler sign-offs | 4 | 263 |
| build (flow, Verilator, GDS) and rule scripts | - | 114 |
| not attributed to a part | - | 42 |

What stays open is in `signoff/pending`: two block budgets missed at the
crossings (V_az and the frozen hold), the sequencer's 2.0 uW share of the
power (2.43 uW from OpenSTA, an upper bound), CI's time on this machine,
and the calibration mode, which is not built.

## 4. Use

Two commands set up and run everything on a fresh machine of this kind.
The first runs nine back-to-back conversions at typical; the second builds
everything, signs off every configuration in `signoff/` and prints the
pending list.

    make sim
    make test

`make sim BENCH=resolve CORNER=ss` runs one bench at one corner.

`make build` writes the sequencer's co-simulation image, the model's
Verilator build, the drawn cells' GDS and the routed sequencer
(`make flow`, through ORFS in `$FLOW_HOME`) into build/. `make test` first
runs the project's own tests: the layout rule scripts on their drawn
cases (`make rules-test`) and on every drawn cell (`make rules`), which
measure LU.a, LU.b and the wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f
and TM2.bR as a second reading beside the sign-off DRC, and run the kit's
antenna deck, which the sign-off DRC leaves out; the known-answer
tests of the measurement code (`make measure-test`: DNL, INL and SNDR,
the weight arithmetic, the offset search, the model's parameters, the
codes of convert and agreement with their carry levels, and every other
bench's own measurement run on ideal stand-ins or crafted reports); and
the benches run on copies with a
planted slip (`make bench-test`: the output word, a ladder switch that
never closes, a slowly drifting tap and a slowed preamp in resolve). It
then signs off every configuration in `signoff/`. Longer runs stay outside
CI, and their results are recorded in doc/crossings.rst: `make crossings`
runs every cell's shortest bench at six crossings of the ranges,
`make hold` the top-plate hold alone, and `make offset-draws` the offset
over 200 draws. `make plots` runs the model and one first conversion and
remakes the datasheet's plots (it installs matplotlib from PyPI into
build/plots-venv); `make pictures` draws the cells' pictures.

The benches are grouped by block in benches/, as the table below gives.
Each configuration in `signoff/` names its decks and commands there.

| Folder | Benches |
|---|---|
| converter | convert, first_conversion, powerdown, power, hold, and the harness that co-simulates the sequencer |
| comparator | offset, resolve, autozero, startup, vaz, latch, and the noise run that sets the model's noise |
| dac | ladder, weights, dac_drive |
| sampler | sampler, sampler_tg |
| model | model, agreement, and the block runs that set the model's parameters |
| sequencer | sequencer, sequencer_reset, sequencer_flow, and the sequencer's power run |
| common | the supplies and the deck assembly of the command benches |

The project needs `signoff`, the sign-off command installed on this
machine, with ngspice 45, Icarus Verilog, Verilator, KLayout with its
Python module, OpenROAD with OpenSTA and Yosys, ORFS in `$FLOW_HOME`,
numpy for python3 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run`
ends with one verdict line, and only `SIGNOFF PASS` is signed off.
