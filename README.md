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
| sampler | cells/sampler.spice | input TG, opened a few ns after az falls |
| dac_drive | cells/dac_drive.spice | break-before-make drivers of every bottom-plate switch, ladder gate driver |
| dac_core | cells/dac_core.spice, cells/ladder.spice | 21 cap_cmim units, the gated rhigh ladder and the 30 switch transistors; drawn by layout/dac_core.py |
| preamp | cells/preamp.spice | PMOS pair, rhigh loads, constant-gm bias with start-up, T-switch auto-zero, hold capacitor |
| latch | cells/latch.spice | PMOS-input StrongARM, NOR hold latch, local clock gating |
| coeladder_analog | cells/coeladder_analog.spice | the five cells and the estimated wire loads between them |
| coeladder_seq | rtl/coeladder_seq.sv | 16-cycle sequencer, co-simulated in ngspice through d_cosim |

## 2. DAC core layout

dac_core is drawn by `layout/dac_core.py` with the kit's PCells, placed by
explicit coordinates. The 21 units sit common-centroid in the inner 5 x 5
of a 7 x 7 array on a 13.6 um pitch, inside a ring of dummies. Each unit
leaves for the switch row on its own Metal4 line under a vssa Metal5 mesh,
and the top plate is joined by TopMetal2 straps, so every unit couples
0.497 to 0.501 fF of wiring to the top plate. The ladder's 16 equal rhigh
units stand beside the array, and the 29 bottom-plate switches form one row
below it. The cell is 131.2 x 135.1 um.

![dac_core](doc/img/dac_core.png)

`signoff/dac_core.toml` signs the cell off alone (DRC, LVS, extraction and
the ladder row), and `signoff/coeladder.toml` simulates its extracted
netlist (capacitance) in every converter bench.

## 3. Results

The table below gives the figures of the `.ci/run` of this revision on a
clean clone. Every converter figure comes from the extracted dac_core with
the other cells from their schematics (the sign-off command prints these
as "met on the schematic", since not every cell is drawn). The sequencer is
co-simulated in convert, first_conversion, powerdown and power.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| convert_typical | 1 LSB | 0 LSB | tt | convert |
| convert_corners | 1 LSB | 0 LSB at every corner | tt, ss, ff | convert |
| first_conversion | 1 LSB | 0 LSB in all 24 runs | tt, ss, ff, 8 codes | first_conversion |
| offset | 3 mV | 1.04 mV (mean -0.05 mV, sigma 0.33 mV) | tt, 30 draws | offset |
| resolve | 400 ns | 10.3 ns | ss | resolve |
| ladder_settle | 250 ns | 127 ns (-20 C), 100 ns (85 C) | ss | ladder |
| powerdown | 300 nA | 46.3 nA, clock stopped and running | ff | powerdown |
| autozero_pm | 60 deg | 89.6 to 95.8 deg | tt, ss, ff | autozero |
| bias_startup | 2 us | 0.13 to 0.40 us | tt, ss, ff | startup |
| power | 13 uW | not met yet: analog and reference 7.69 uW (6.23 analog, 1.46 reference), sequencer not routed | tt | power |
| weights_carry_dnl (project) | 0.25 LSB | 0.025 LSB | tt, ss, ff | weights |
| weights_sign, weights_sum (project) | 0.2 %, 0.1 % | 0.087 %, 0.012 % | tt, ss, ff | weights |
| sampler_resistance (project) | 20 kohm | 1.81 kohm | tt, ss, ff | sampler |
| sampler_opening (project) | 5 to 15 ns | 5.8 to 12.1 ns | tt, ss, ff | sampler |
| break_before_make (project) | above 0 ns | 0.44 ns | tt, ss, ff | dac_drive |
| autozero_level (project) | 0.30 to 0.43 V | 0.321 to 0.418 V | tt, ss, ff | vaz |
| top_plate_conversion (project) | 0.1 LSB | 0.045 LSB | ff, codes 2 and 253 | hold |
| top-plate range (project, four rows) | -0.1 V to vdda | -0.046 V lowest, 0.39 V or more below vdda | tt, ss, ff | convert, first_conversion |

Both planted faults are caught in that run: the missing start-up injector
reads 7.38 us at ss on bias_startup, and the b7 top plates drawn over their
rims read 0.44 to 0.55 LSB on weights_carry_dnl. `signoff/dac_core.toml`
ends in SIGNOFF PASS (DRC 0, LVS 67 devices and 35 ports, ladder 127 ns at
ss). The blocks at the crossings of the operating ranges are in
doc/crossings.rst, the review in doc/design_review.rst and the failures
met in doc/design_notes.rst.

The run took 19.0 minutes on 8 cores and 6,590 s of user time. The
single-thread simulations, read from their run folders, add up as below
(core-seconds).

| Bench | Runs | Core-seconds |
|---|---|---|
| convert | 3 | 2,149 |
| first_conversion | 24 | 2,091 |
| power | 1 | 409 |
| offset | 30 | 361 |
| faults (weights at three corners on the faulty core, start-up) | 6 | 347 |
| weights | 3 | 311 |
| powerdown | 1 | 174 |
| ladder (coeladder.toml and dac_core.toml) | 4 | 287 |
| hold | 2 | 129 |
| dac_drive, sampler, resolve | 7 | 243 |
| startup, vaz, autozero | 9 | 21 |

Rows without a figure have no bench yet. They stand in `signoff/pending`
with their reasons, as do the budgets missed at the crossings and every
part not built yet.

## 4. Use

Two commands set up and run everything on a fresh machine of this kind.
The first runs nine back-to-back conversions at typical; the second signs
off every configuration in `signoff/` and prints the pending list.

    make sim
    make test

`make sim BENCH=resolve CORNER=ss` runs one bench at one corner.

`make test` first runs the project's own tests: the layout rule scripts
on their drawn cases (`make rules-test`) and on the drawn core
(`make rules`), which measure LU.b and the wide-line spacing rules M1.e,
M1.f, Mn.e, Mn.f and TM2.bR as a second reading beside the sign-off DRC,
and the known-answer tests of the benches' own measurements
(`make measure-test`). Longer runs stay outside CI, and their results are
recorded in doc/crossings.rst: `make crossings` runs every cell's shortest
bench at six crossings of the ranges, `make hold` the top-plate hold alone,
and `make offset-draws` the offset over 200 draws.

The project needs `signoff`, the sign-off command installed on this
machine, with ngspice 45, Icarus Verilog, KLayout with its Python module
and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, which is the state of the work now.
