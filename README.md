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
| dac_core | cells/dac_core.spice | the array (cells/dac.spice) and the ladder (cells/ladder.spice) |
| preamp | cells/preamp.spice | PMOS pair, rhigh loads, constant-gm bias with start-up, az switches, hold capacitor |
| latch | cells/latch.spice | PMOS-input StrongARM, NOR hold latch, local clock gating |
| coeladder_analog | cells/coeladder_analog.spice | the four cells and the estimated wire loads between them |
| coeladder_seq | rtl/coeladder_seq.sv | 16-cycle sequencer, co-simulated in ngspice through d_cosim |

## 2. Results

The table below gives the figures of one `signoff run signoff/coeladder.toml`
on a clean clone (the `.ci/run` of this revision, 18 minutes on 8 cores).
Every figure comes from the schematic: no layout is drawn yet, so the rows
that name the extracted core are met on the schematic only. The sequencer
is co-simulated in convert, first_conversion, powerdown and power. The
autozero bench loads the preamp with 21 cap_cmim units standing in for the
array, and the offset bench leaves out the sampler, whose switch opens with
az.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| convert_typical | 1 LSB | 0 LSB | tt | convert |
| convert_corners | 1 LSB | 0 LSB at every corner | tt, ss, ff | convert |
| first_conversion | 1 LSB | 0 LSB in all 24 runs | tt, ss, ff, 8 codes | first_conversion |
| offset | 3 mV | 1.22 mV (mean 0.02 mV, sigma 0.40 mV) | tt, 30 draws | offset |
| resolve | 400 ns | 10.3 ns | ss | resolve |
| ladder_settle | 250 ns | 108 ns | ss, -20 and 85 C | ladder |
| powerdown | 300 nA | 44.8 nA, clock stopped and running | ff | powerdown |
| autozero_pm | 60 deg | 91 to 97 deg | tt, ss, ff | autozero |
| bias_startup | 2 us | 0.13 to 0.40 us | tt, ss, ff | startup |
| top_plate_low, top_plate_high (project rows) | -0.1 V to vdda | -0.057 V lowest, 0.39 V or more below vdda | tt, ss, ff | convert, first_conversion |
| power | 13 uW | not met yet: analog and reference 7.66 uW (6.22 analog, 1.44 reference), sequencer not routed | tt | power |

Rows not listed have no bench yet. They stand in `signoff/pending` with
their reasons, as does every part not built yet.

## 3. Use

Two commands set up and run everything on a fresh machine of this kind.
The first runs nine back-to-back conversions at typical; the second signs
off every configuration in `signoff/` and prints the pending list.

    make sim
    make test

`make sim BENCH=resolve CORNER=ss` runs one bench at one corner.

`make rules` measures two of the kit's layout rules on
`build/gds/dac_core.gds` with the project's own scripts in `layout/`, as a
second reading beside the sign-off DRC. They are LU.b (every part of N+
active in PWell within 20 um of a substrate tie) and the wide-line spacing
rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. Each script prints its figures as
`name = number` and exits with 1 on a violation and 2 when the layout can't
be checked. `make rules-test` runs both on the cases drawn by
`tests/cases/rule_cases.py`.

The project needs `signoff`, the sign-off command installed on this
machine, with ngspice 45, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run` ends with one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, which is the state of the work now.
