==============================
coeladder design review
==============================

The plan was reviewed before design work by readers who had only the
specification and the plan. Two later changes (the sampler's delayed
opening and the NOR hold latch) were reviewed the same way. Each failing
case below gives its severity, the fix or the reason for none, the test
or run that covers it, and its status on the schematic.

1. Findings on the plan
=======================

The table below lists the findings R1 to R11 on the first plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - With an NMOS pair the auto-zero level sits near vdda, so the b7
       trial lifts the top plate 0.1 to 0.35 V above vdda and forward-biases
       the az switch.
     - serious
     - PMOS pair with rhigh loads to ground, V_az = I_D R_L (0.324 V ss,
       0.382 V tt, 0.418 V ff); the loads hold the top plate at ground in
       power-down.
     - convert and first_conversion print the top plate's extremes, held
       by the rows top_plate_low/high and first_top_plate_low/high
       (-0.1 V to vdda). Met: -0.057 V lowest, at least 0.39 V below vdda.
   * - R2
     - Back to back, a 0 to 0.988 V input step kicks the top plate by
       0.72 V at cycle 0, because the array still holds the last code.
     - serious
     - Cycle 15 parks the array on the mid-scale pattern with az closed.
     - convert steps 0 V to 0.988 V and back. Met, 0 LSB at every corner.
   * - R3
     - The ladder's load step through a 1 kohm reference gives 0.65 to
       0.75 LSB of DNL at code 224.
     - serious
     - vref from 100 ohm or less in every bench; the model is to carry the
       source resistance.
     - Every bench drives vref through 100 ohm. The model bench takes the
       reference step through 100 ohm from its weights run at each corner
       (0.31 mV at tt), and its dnl row carries it. Status in section 9.
   * - R4
     - Narrow rhigh units and a weak gate switch lift the worst DNL of 200
       draws to 0.43 to 0.52 LSB.
     - serious
     - rhigh units 1 um x 108 um; gate PMOS 10 um, 0.11 % of 2 R_u at ff.
     - ladder prints each tap's ratio to vref; the model takes the ratios
       from its weights run at each corner, and draws each rhigh unit with
       0.51 % sigma. dnl row, status in section 9.
   * - R5
     - Minimum regeneration pairs add about 4.5 mV at the latch, and the
       30-draw offset figure exceeds 3 mV for some seeds.
     - moderate
     - Regeneration pairs with L of 0.26 um or more, sized with the input
       pair against a latch sigma of about 3 mV.
     - offset row, 30 draws at tt. Met: 1.22 mV (mean 0.02 mV, sigma
       0.40 mV).
   * - R6
     - az opens on the edge that resets the StrongARM, so its reset kick
       passes the closed az switches and is frozen as offset.
     - moderate
     - The latch is held in reset while az is high.
     - offset row. Met, as above.
   * - R7
     - At ff 85 C the open az switch leaks enough in the first trials to
       turn code 253 into 252.
     - moderate
     - Thick-oxide az switches, 5 to 17 pA with 0.5 to 0.8 V across them
       at ff 85 C, made T-switches once the latch reset was found to open
       them (design note 6.1). Gate tunnelling of the input pair (111 pA)
       remains.
     - first_conversion at ff for codes 2 and 253, and the row
       top_plate_conversion (hold bench, droop over one conversion against
       the hold node, 0.1 LSB) at ff. Status in section 7.
   * - R8
     - At ss -20 C an L = 0.13 um sampling TG is 50 to 100 kohm at
       mid-scale, so sampling is slower than planned.
     - moderate
     - Sampler and vin legs at L = 0.3 um: 2.6 kohm at 0.54 V, 5.6 kohm
       worst for the sampler, 17.9 kohm worst for the small vin legs.
     - Conductance sweep at ss -20 C (block run); first_conversion at ss
       for codes 128 and 165. Met, both exact.
   * - R9
     - A synchronous en leaves bias and ladder on when the clock stops in
       the cycle where en falls, and leaves dout and drdy unknown.
     - moderate
     - en clears every flop through its reset pin and is released through
       a two-flop synchroniser.
     - powerdown stops the clock in the cycle where en falls: 44.8 nA at
       ff. The Icarus reset test (sequencer_reset) holds en low with the
       clock stopped and counts unknown outputs. Status in section 9.
   * - R10
     - If dl still holds the last result while the ladder runs in cycles 4
       and 5, code 15 followed by 0 V reads 15.
     - low
     - The sequencer clears dp and dl whenever sample is high, and the DAC
       gives sample priority.
     - convert converts code 15 followed by 0 V, met. The sequencer bench
       checks dp and dl at every edge while sample is high, and catches the
       planted fault that holds dl (tests/faults/dl_held_in_sample.patch).
       Status in section 9.
   * - R11
     - CI needs about 11,500 core-seconds, and a fault on the offset row
       takes it to 41 minutes.
     - moderate
     - Offset search after one auto-zero, TMAX set, faults aimed at short
       benches.
     - Each bench was timed once at ss with signoff sim (convert 502 s,
       power 279 s, first_conversion 130 s for 8 codes on 4 cores,
       powerdown 118 s, offset 85 s for 2 draws, ladder 65 s, resolve 48 s,
       startup 5 s, autozero 1 s). The whole CI run took 18 minutes on
       8 cores.

2. Findings on the second reading of the plan
=============================================

The cases S1 to S4 came from a second reading of the plan and the
specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - S1
     - With sample high until cycle 6, a full-scale step of vin inside
       cycle 5 drives the floating top plate to about -0.42 V, and the
       clamped charge corrupts the held sample.
     - serious
     - The sampler opens 5 to 15 ns after az falls, through a local
       falling-edge delay, so the pin is isolated before cycle 6.
     - convert steps every level at cycle 5 + 200 ns, including 0.988 V
       down to 0 V and 0 V up to 0.988 V; first_conversion steps to the far
       end of the range at cycle 5 + 200 ns. The case held: with the sampler
       following sample alone, first_conversion at tt read 251 for code 253
       and took the top plate to -0.42 V, and 1.14 V for code 2 (copy of
       the project, outside CI). With the fix both read exactly.
   * - S2
     - A NAND SR latch behind a PMOS-input StrongARM is forced to 1 on both
       outputs in reset, so comp starts toward 1 on the edge where the
       sequencer takes it.
     - serious
     - NOR SR latch, which holds with both inputs low.
     - resolve requires each decision to stand at the end of the
       following clk-high phase. Met: 10.3 ns at ss.
   * - S3
     - Wiring capacitance of the drawn array can shift the 127-to-128 step
       by 0.33 LSB while a model with nominal weights still reports 0.38
       LSB of DNL.
     - serious
     - The model is to take every bit's top-plate weight, and C0's, from
       the extracted dac_core at each corner; the weights bench measures
       them now and holds the carries' DNL.
     - Row weights_carry_dnl (0.25 LSB) on the extracted core, guarded by
       the planted layout fault. The model bench takes every group's
       weight and C0's from its own weights run on the extracted core at
       each corner, and the planted b6 slip
       (tests/faults/b6_unit_on_b5_line.patch) must fail its dnl row.
       Status in section 9.
   * - S4
     - A constant-gm bias stuck near zero current after a supply ramp
       looks settled at once against its own final value.
     - serious
     - The startup bench centres its 5 % band on a copy of the bias forced
       into the started state, and fails when the band is never reached;
       it ramps the supply with bias_en high, fast and slow.
     - startup row (bias_startup). Met: 0.40 us at ss. With the start-up
       injector removed the bench read 7.4 us at ss and failed (block run).

3. Findings on the changes
==========================

The changes for S1 and S2 were given to a fresh reader with the
specification alone. Its findings C1 to C4 follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - C1
     - The convert levels 128, 0, 253, 0, 1.0 V, 15, 0, 1.0 V let 9 of the
       28 swaps of two bit weights through, among them a 32 LSB swap of
       the 4C and 2C groups.
     - moderate
     - Nine conversions of eight code centres, 146, 15, 0, 253, 0, 37, 219,
       74, 110. Only the b1/b0 swap, a 1 LSB error, passes.
     - convert. Met.
   * - C2
     - Only the first level of convert is a first conversion after
       enable from power-down.
     - moderate
     - None needed in convert: the binding row is judged by
       first_conversion, one power-down and enable for each of its eight
       levels, which now also steps the pin inside cycle 5.
     - first_conversion.
   * - C3
     - With the hold side's auto-zero loop closed, a break at the top-plate
       gate alone gives a return ratio of A/(A + 2), which never reaches
       0 dB.
     - moderate
     - The autozero bench reports the differential loop from the single
       break and a read of the hold node; a copy of the cell with both
       gates broken agreed within 0.5 deg.
     - autozero_pm row. Met: 91 to 97 deg.
   * - C4
     - A NOR latch with both inputs low has no defined state, and an
       operating point can leave it metastable and drawing current.
     - low
     - The latch's hold stage is reset while bias_en is low, so comp is
       defined in power-down and from enable on.
     - powerdown. Met.

4. Findings on the second revision of the plan
==============================================

The second revision split the switch drivers out of the drawn core and
planned the layout, the model, the sequencer's flow and CI's time. A
fresh reader with the specification and that revision found V1 to V6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - V1
     - Weights taken from each group's full trial step see top-plate
       swings from 23 mV to 0.36 V, over which the preamp's input
       capacitance changes by about 50 fF, so C_T differs by up to 3 %
       between groups and the model would show about 1.4 LSB of false DNL
       at code 127.
     - serious
     - Weights are measured about balance: auto-zero in each group's own
       configuration, then a small step of the group's feed in both signs,
       averaged, less the drift between the base states.
     - weights bench on the extracted core, rows weights_sign and
       weights_sum. The agreement bench converts code 128 on the model and
       on the transistors. Status in sections 7 and 9.
   * - V2
     - The plan's allowances sum to about 15,000 core-seconds before the
       model, the fault reruns and the flow.
     - moderate
     - A budget of 12,000 core-seconds under CI load, every bench and
       fault rerun included; the offset draw without the drive logic;
       first_conversion enabling right after the supply ramp.
     - The CI run of section 6, bench by bench.
   * - V3
     - Measurement tests without a known answer pass an SNDR routine that
       halves the noise power and a DNL divided by 2.
     - moderate
     - Known-answer tests (ideal coherent sine 49.9 dB within 0.2 dB, one
       code widened by 0.5 LSB).
     - tests/test_meas.py on the cases of tests/cases/meas, in make test.
       Status in section 9.
   * - V4
     - After the split the taps are no ports, so a bench that probes them
       fails on the extracted core.
     - moderate
     - Every probed net (n1 to n5 and the ten bottom-plate nets) is
       labelled on metal in dac_core's top cell.
     - ladder and weights probe n1 to n5 on the extracted core. Met.
   * - V5
     - A wide-line script that checks the 0.6 um case only on Metal2 to 5
       passes a 12 um Metal1 strap 0.4 um from its neighbour.
     - low
     - The own script checks the 0.6 um case on Metal1 to Metal5.
     - tests/test_layout_rules.py draws that Metal1 strap and the same on
       Metal2, at 0.4 um (caught) and 0.6 um (clean). Met.
   * - V6
     - A reset test with comp unknown throughout either never exercises
       the release or fails a correct sequencer.
     - low
     - comp is unknown only while en is low, then driven by the model.
     - sequencer_reset: comp is X while en is low and comes from the
       model after release; every output is sampled at both edges through
       one conversion. Status in section 9.

5. Findings on the first circuit
================================

The landed first circuit was read cell by cell and run outside the
project's benches. Its findings L1 to L5 follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Finding
     - Severity
     - Repair
     - Test or run, status
   * - L1
     - A clean-clone CI took 13,900 core-seconds on a second machine, 6,000
       of them in the offset bench, whose every draw carried the 300 idle
       devices of the drive logic over a 6 us ramp.
     - moderate
     - The offset bench ties the switch gates in the sample state without
       the drive logic and finds the trip by a ten-step binary search
       after one auto-zero.
     - offset: 11 s a draw at tt (200 draws in 36.7 core-minutes,
       make offset-draws). CI totals in section 6.
   * - L2
     - The crossings were read as one whole-circuit run.
     - moderate
     - make crossings runs each leaf cell's shortest bench at each crossing.
     - Blocks at the crossings of the ranges (make crossings).
   * - L3
     - The ladder bench's operating point converged only through the
       transient fallback.
     - low
     - The ladder bench ramps its supplies and inputs from zero.
     - ladder: the initial transient solution is all zero. Met.
   * - L4
     - V_az of 0.444 V at tt 85 C 1.32 V and 111 pA of gate tunnelling at
       ff 85 C stood open.
     - moderate
     - Settled at the crossings.
     - Blocks at the crossings of the ranges (make crossings).
   * - L5
     - The ramp offset search was quantized in 0.2 mV steps, half the
       measured sigma.
     - low
     - The binary search resolves 15.6 uV (16 mV over 1024).
     - offset, 200 draws: sigma 0.361 mV.

6. Findings on this revision's changes
======================================

The driver split, the drawn core with its shield mesh and TopMetal2 straps,
the T-switches and the new benches went to a fresh reader with the
specification and the change alone. It ran the benches at tt, ss and ff
and at the crossings, and showed no fault in the circuit. Its findings on
the benches and documents follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - E1
     - The benches' own measurements (the weight arithmetic, the offset
       search, the gap, droop and settling figures) had no tests, so a
       factor of 2 or a reversed sign would pass unseen.
     - moderate
     - The weight arithmetic moved into benches/dac/weights_dnl.py; the offset
       bench takes a known input offset for its test.
     - tests/test_weights_dnl.py (ideal weights, b6 and b5 swapped, b4
       half an LSB heavy, the worst of two unequal sign errors in both
       orders, missing, garbled, truncated and empty input) and
       tests/test_offset_bench.py (+1, -1 and +0.5 mV move the reading by
       exactly their size with opposite sign; 20 mV reads the range end),
       both in make test. The other benches' measurements stay listed
       (pending measurement_tests).
   * - E2
     - The README still described the schematic-only first circuit.
     - low
     - Rewritten with the drawn core, dac_drive and the CI figures.
     - README.
   * - E3
     - The crossings report was made before the T-switches, and the
       auto-zero loop's unity-gain frequency at ss_hot (0.89 MHz against
       4.0 to 6.3 MHz elsewhere) was not recorded.
     - low
     - make crossings was run again on the extracted core with the
       T-switches, and the report rewritten.
     - Blocks at the crossings of the ranges; the switch comment in cells/preamp.spice gives
       the ss_hot bandwidth.

7. Status after this revision
=============================

The figures below come from the clean-clone CI run of this revision, with
dac_core extracted and the other cells from their schematics, unless a run
is named.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - ID
     - Run
     - Figure
   * - V1, S3
     - weights, tt, ss and ff
     - sign disagreement 0.087 % at worst (0.2 % row), sampling units
       against their groups 0.012 % (0.1 % row), carry DNL 0.013 to
       0.025 LSB (0.25 LSB row). The planted b7 fault reads 0.44 to
       0.55 LSB and is caught.
   * - V2, L1
     - the whole CI run
     - 19.0 minutes on 8 cores and 6,590 s of user time, of which the
       simulations are about 6,520 core-seconds and the offset bench's 30
       draws 361 s (a 12,000 core-second budget).
   * - R7
     - hold at ff (top_plate_conversion); first_conversion at ff
     - 0.024 and 0.045 LSB of droop against the hold node over codes 2
       and 253 (0.1 LSB row); both codes exact.
   * - L2, L4
     - make crossings
     - every specification row holds at six crossings; the budgets missed
       there (sampler opening, V_az window, frozen hold) are in
       Blocks at the crossings of the ranges and signoff/pending.

8. Findings on the model and its benches
========================================

The model, its parameter runs, the measurement code, the agreement bench
and the planted b6 slip went to a fresh reader with the specification and
these files alone. It ran small decks and the model on one core, and
found the equation, its signs and every switch state in agreement with
the circuit. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - M1
     - With az open, ties of 1 Tohm could not hold the top plate and the
       hold node at balance against their leakage (0.76 V at tt against
       0.38 V), so the gain that refers the decision noise to the input
       was 5 % (tt) to 22 % (ss) low.
     - moderate
     - Ties of 1 Gohm (2.8 mV off balance at tt, about 4 uV of their own
       noise above 10 kHz). The noise deck prints the gap and
       model_params.py refuses one above 5 mV.
     - noise deck in the model bench at every corner: gain 6.35 at tt.
   * - M2
     - A measure keeps seven digits, so C0's 0.14 mV step in the weights
       bench carried up to 0.07 % of rounding in each sign, a large share
       of the 0.2 % weights_sign row.
     - low
     - Each state is measured against the first base state.
     - weights, every corner.
   * - M3
     - The model drew rhigh units with 0.48 % sigma, while the kit's
       model, with its width term and the unit's effective width of
       0.92 um, gives 0.51 %.
     - low
     - 0.51 % from the kit's figures, written out in the model.
     - model bench.
   * - M4
     - weights_dnl.py left out the reference step, which widens the code
       below the 128 carry by about 0.04 LSB (the b7 trial runs with the
       ladder off, the codes below the carry with it on).
     - low
     - The carries of b5 to b7 take the measured step.
     - tests/test_weights_dnl.py case reference_drop (+0.041 LSB at the
       128 carry, +0.020 at 64, +0.010 at 32).
   * - M5
     - The b6 fault's header gave the 64 carry's error as 16 LSB; it is
       32 LSB short.
     - low
     - Header corrected.
     - tests/faults/b6_unit_on_b5_line.patch.
   * - M6
     - The model converted the agreement levels with its noise on, while
       the transistor transient has none.
     - low
     - The levels mode runs the model without noise. The eight levels are
       converted back-to-back on both sides, as planned, so only code 2 is
       a first conversion after enable there; the binding first-conversion
       row stays on the first_conversion bench.
     - agreement, every corner.

9. Status after the model, the sequencer and the flow
=====================================================

The figures below come from the clean-clone CI run of this revision, with
dac_core extracted and the other cells from their schematics, the model
taking its parameters from those transistors at each corner.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - ID
     - Run
     - Figure
   * - S3, R3, R4
     - model, tt, ss and ff
     - worst DNL of 200 draws 0.376, 0.344 and 0.408 LSB (0.5 LSB row),
       at the 128 carry; the reference step through 100 ohm is 0.22 to
       0.48 mV and widens the code below the 224 carry by about 0.07 LSB.
       The b6 unit on the b5 line reads 16.2 to 16.3 LSB and is caught.
   * - V1
     - agreement, tt, ss and ff; weights
     - every one of the eight levels, code 128 among them, converts to
       the same code on the model and on the transistors (0 LSB);
       weights_sign 0.031 %, weights_sum 0.009 %, carry DNL 0.028 to
       0.083 LSB with the reference step (M2, M4).
   * - V3
     - make test
     - tests/test_meas.py 98 passed, tests/test_weights_dnl.py 27 passed.
   * - R9, V6
     - sequencer_reset
     - 0 unknown outputs, with the clock stopped while en is low and comp
       unknown until release.
   * - R10
     - sequencer
     - 0 failures over 582 conversions and 34 power-downs; the planted
       fault that holds dl reads 18,335.
   * - V2, R11
     - the whole CI run
     - 29.0 minutes on 8 cores, 8,643 s of user and system time (a
       12,000 core-second budget); agreement 1,949 s, model 442 s, the
       four fault reruns 1,629 s.

10. Findings on the signed-off converter
========================================

The signed-off converter was read again by two fresh readers, one on the
circuits, benches, model and documents (D), one on the drawn core and its
extracted netlist (G). The table below gives each finding with its fix
and the test or run that now covers it. The figures come from the
clean-clone CI run of this revision, with dac_core, preamp, latch and
sampler extracted (capacitance) and dac_drive from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - D1
     - The resolve bench set the trial 500 ns before the strobe and timed
       only strobe to comp, so a preamp that needed 450 ns to recover
       from the full-scale opposite residue would still have read about
       10 ns.
     - serious
     - The figure is timed from the DAC's trial edge. It is the shortest
       of seven leads (500 down to 50 ns) down to which both signs of
       1 mV decide right and hold after the opposite full-scale residue,
       plus the latch's time at that lead. Strobe to comp stays as a
       second figure.
     - resolve at ss reads 123.6 ns (a 100 ns lead and 23.6 ns
       to comp), with strobe to comp 23.3 ns. In the known-answer test a copy
       with the preamp's outputs loaded on purpose reads at least 50 ns
       later than the design (make bench-test, passed). Met.
   * - D2
     - The ladder bench read 0 ns for a load edge whose tap never moved,
       so a tap switch that never closed passed, and its static check
       covered n1 alone.
     - moderate
     - Every load edge must move its tap by a set minimum, or the edge
       reads 9999 ns. Each tap's ratio is checked against its own value.
     - ladder at ss reads 127.6 ns at -20 C and 100.8 ns at
       85 C. A b3 switch that never closes reads
       9999 ns, and a tap drifting slowly reads past the 250 ns row
       (make bench-test, passed). Met.
   * - D3
     - The agreement levels sat at code centres, so a model error under
       half an LSB read 0, and the level list was typed twice.
     - moderate
     - One level list is passed to the transistors and the model. It
       holds 127.25 and 127.75 LSB, either side of the 128 carry, in one
       transient, and the project row agreement_carry requires equal
       codes there.
     - agreement at tt, ss and ff reads 0 LSB on every level and on both carry
       levels. The known-answer tests
       read the carry levels on the right and the wrong side (make
       measure-test, passed). Met.
   * - D4
     - The datasheet gave "about 9 uW" and said that every figure held
       over the whole operating range.
     - moderate
     - The total power is given with its three sources, and each figure
       at the corner of its row. The crossings of the ranges are named as
       runs outside CI.
     - Datasheet, sections 2, 5 and 6, read against the CI run. Done.
   * - D5
     - The offset bench's comment said that C0 holds n5, while the ladder
       gate is tied off and C0 sits at 0 V.
     - low
     - Comment corrected. Recovery from full scale is timed by D1.
     - Offset bench, read. Done.
   * - D6
     - The model's comp delay was a fixed 10 ns at every corner, while its
       header said that every parameter is measured at the corner.
     - low
     - The model and the datasheet state it as a fixed assumption of
       25 ns, above the strobe-to-comp time at ss. The sequencer reads
       comp 500 ns after the strobe, so no code depends on it.
     - Model and datasheet, read. Done.
   * - D7
     - Fourteen benches' measurement code had no known-answer test.
     - moderate
     - Known-answer tests now cover the output word of convert,
       first_conversion and agreement, the codes and carry levels of
       convert and agreement, and the resolve and ladder readings. The
       rest stays listed by name as measurement_tests in signoff/pending.
     - make bench-test and make measure-test, passed. The rest is open.
   * - D8
     - Several files opened with a summary of their steps and timing, and
       documents cited other documents by path.
     - low
     - A style pass over every file this revision touches.
     - Read. Done.
   * - G1
     - The top plate had no exit. Its only label sat on the centre unit's
       TopMetal1, and the route to the preamp was an estimate.
     - moderate
     - A TopMetal2 strap leads the top plate through the top dummy row to
       the cell's edge, where it is labelled.
     - dac_core gives DRC 0 and an LVS match, with 56.19 fF of extracted
       top-plate wiring. The weights rows are met (carry DNL 0.068 LSB,
       weights_sign 0.107 %, weights_sum 0.015 %). Met.
   * - G2
     - The b6 line ran between two b7 lines for about 50 um and coupled
       29.3 fF to bottom7.
     - low
     - b6 runs on the outer track. Extraction still gives 20.0 fF, where
       the line passes the b7 units' bottom-plate bars (design note 8.4).
     - The weights bench takes the coupling into its group weights and
       carry DNL, which meet their rows. Met.
   * - G3
     - The ladder repeated series, shunt, shunt in every stage, so a
       linear gradient gave every stage the same ratio error.
     - low
     - The series and shunt units are interleaved along the row. A linear
       gradient of sheet resistance then moves a tap ratio by at most
       0.27 of the gradient across one unit pitch, against 6.2 before, by
       the arithmetic beside the order in the layout script.
     - dac_core's ladder row and the converter's ladder bench check each
       tap's ratio against its own value. Met.

11. Findings on the drawn comparator and sampler
================================================

The drawn preamp, latch and sampler, their extracted netlists and the
benches' measurement code were read again by a fresh reader. The table
below gives each finding (F1 to F7) with its fix and the test or run that
now covers it. Runs named "signoff sim" were made at one corner while
the repair was built, on the extracted cells with dac_drive from its
schematic. The CI run is the clean-clone run of this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - F1
     - Eleven benches' measurement code (startup, autozero, powerdown,
       power, sampler, dac_drive, vaz, hold, sequencer_flow, latch,
       sampler_tg) had no known-answer test, so a swapped edge or a
       failed measure that keeps its old value could still pass.
     - moderate
     - Known-answer tests run each bench's own measurement lines, read
       from the bench at test time, on ideal stand-ins with known
       figures, in both orders where a worst is picked, and with missing
       or garbled inputs that must fail: tests/test_cell_answers.py
       (startup, autozero, powerdown, vaz, hold, latch, the top-plate
       range of convert and first_conversion, the auto-zero loop break),
       tests/test_logic_answers.py (sampler, sampler_tg, dac_drive, power
       and its OpenSTA reading, sequencer_flow, the Icarus benches,
       autozero.sh) and tests/test_model_params.py (the model's parameter
       reading). The tests found and mended seven readings: a latch delay
       read before its strobe, the auto-zero loop's DC phase, a flow run
       with no constrained path or a cut annotation report, a power
       report cut inside its total, a vvp failure that still printed its
       figure, a flow figure printed before the slacks were read, and a
       power window past the end of the transient. A failed find in the
       converter's sequence now reads -1 and is refused.
     - make measure-test, passed in the CI run. measurement_tests has
       left signoff/pending. Met.
   * - F2
     - The preamp's two rhigh loads sat AABB, so a linear gradient of
       sheet resistance mismatched them by the whole gradient.
     - low
     - The loads stand la1 lb1 lb2 la2 between end dummies.
     - preamp LVS match in the CI run; offset 1.165 mV over 30 draws in
       the CI run and 1.116 mV over 200 draws (make offset-draws), against
       1.080 mV for both before. The 0.04 to 0.08 mV rise comes from a
       sigma 0.02 to 0.03 mV larger, whose cause was not found. Met.
   * - F3
     - The extracted outputs carried op 18.8 fF against on 21.2 fF.
     - low
     - The buses over the pair run cs, op, vssa, on, the clamp gate buses
       share one track and the right clamp mirrors the left one, so the
       aztie link couples alike to both sides.
     - Extracted op 20.26 fF and on 20.59 fF, 0.33 fF apart (preamp
       sign-off in the CI run). Met.
   * - F4
     - The join of vx and vx_az was not drawn, so the top plate's path to
       the input gate ended in an unextracted wire joined by name.
     - low
     - A Metal4 link mirrored to the hold side's joins them inside the
       preamp, which has one port vx. The autozero bench breaks the loop
       at the pair's gates in a copy of the netlist that it receives
       (benches/comparator/preamp_break.py), so its phase margin is still
       read on the extracted preamp.
     - preamp LVS match with 7 ports; phase margin 93.5, 89.0 and
       95.5 deg at tt, ss and ff (signoff sim of autozero), against 93.5,
       88.8 and 95.5 deg with the join open. Met.
   * - F5
     - The kit's antenna deck flagged the latch's bias_en gates (ratio
       212 on Metal3 and 259 from Metal4 up, against 200), and no script
       checked LU.a.
     - low
     - Two 0.3/1 um NMOS gates on bias_en at the ends of the latch's
       clock-gating row, in layout and schematic, bring the ratio to 18.2
       and leave about 120 um2 of route for the top level. make rules
       runs the kit's antenna deck on every drawn cell
       (layout/rule_antenna.py) and LU.a beside LU.b in
       layout/rule_latchup.py, each failing on a violation or on a run
       that cannot be read, with drawn cases in tests/test_layout_rules.py.
     - make rules: 0 antenna violations on dac_core, preamp, latch and
       sampler; LU.a worst 5.64, 5.64, 9.52 and 4.70 um against 20 um.
       Met.
   * - F6
     - The latch bench loaded each input with 14 fF, a third of what the
       converter's preamp outputs carry.
     - low
     - Each latch input carries 35.2 fF, the extracted preamp output
       wiring (21.15 fF on the larger side) plus the 14 fF route.
     - latch_decision 30.24 ns at ss against 50 ns (latch sign-off in
       the CI run, extracted latch). Met.
   * - F7
     - power.sh left the sequencer's power job running when the analog
       transient failed.
     - low
     - power.sh stops every job it started, with their children, on any
       exit.
     - tests/test_logic_answers.py: a deck that ngspice refuses, and one
       part failing while the other runs, each end the bench within 20 s
       with no process left. Met.

12. Findings on the datasheet
=============================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Finding
     - Severity
     - Repair
     - Test or run, status
   * - P1
     - With en high as vdda rises, the sequencer starts unreset and its
       first drdy can carry a wrong code; the datasheet was silent.
     - low
     - The datasheet's en row: hold en low until vdda is up.
     - None; documents only.
