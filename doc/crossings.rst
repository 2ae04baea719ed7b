================================================
coeladder blocks at the crossings of the ranges
================================================

coeladder's analog top holds five leaf cells (sampler, dac_drive, dac_core,
preamp and latch), and its locked rows are signed off at tt, ss and ff. The
operating ranges of 1.08 to 1.32 V, -20 to 85 C and the kit's passive
corners also cross in ways that those three corners do not cover, such as
slow transistors with fast passives, or a fast process at the low supply.
Each leaf cell was therefore run on its shortest bench at six crossing
corners, and the whole converter converted codes 2 and 253 at each of them.

Every figure below comes from one ``make crossings`` run on the schematic,
since no block is drawn yet, unless a table names another run. The
sequencer is co-simulated in first_conversion only.

1. Corners
==========

The crossings are defined in ``crossings/coeladder_crossings.toml``, which
includes the project's sign-off configuration and adds the corners below.
Every corner sets vref to 1.0 V.

=============  ===========  ======  ===========  ===========================
Corner         Transistors  vdda    Temperature  Resistors, capacitors, HBT
=============  ===========  ======  ===========  ===========================
ss_hot         ss           1.08 V  85 C         wcs
ff_cold        ff           1.32 V  -20 C        bcs
ff_hot_low     ff           1.08 V  85 C         bcs
ss_bcs         ss           1.08 V  -20 C        bcs
ff_wcs         ff           1.32 V  85 C         wcs
tt_hot_high    tt           1.32 V  85 C         typical
=============  ===========  ======  ===========  ===========================

The hold bench also runs at the locked ff corner (1.32 V, 85 C, bcs
passives), where the top-plate hold budget is set, and at the four crossings
at 85 C. Leakage is negligible at -20 C, so the cold crossings have no hold
run.

2. Benches
==========

Each cell is judged by the figures below. Where the specification has a row
its limit is used, and otherwise the budget in section 4 of the coeladder
architecture.

=================  ================  ===================================  ==================
Cell               Bench             Figure                               Limit
=================  ================  ===================================  ==================
sampler            sampler           TG resistance at 0.5 V               20 kohm or less
sampler            sampler           TG opening after az falls            5 to 15 ns
dac_drive          dac_drive         smallest break-before-make gap       above 0 ns
dac_core           ladder            every tap within 1 mV                250 ns
preamp             autozero          auto-zero loop phase margin          60 deg or more
preamp             startup           bias within 5 % after enable         2 us
preamp             vaz               auto-zero level V_az                 0.30 to 0.43 V
preamp             hold              top-plate droop over 10 us           0.1 LSB
latch              resolve           decision for 1 mV at the input       400 ns
coeladder_analog   first_conversion  error at codes 2 and 253             1 LSB
coeladder_analog   first_conversion  top-plate range                      -0.1 V to vdda
=================  ================  ===================================  ==================

The ladder row sweeps -20 and 85 C, so its runs are pinned to each crossing's
own temperature. The four new benches are described below.

2.1 sampler
-----------

A sampler on a steady supply, with sample and az high through kit buffers,
has vin swept from 0 to 1.0 V while a meter source holds vin_bus 2 mV above
vin. The current through the meter gives the TG resistance, printed at 0.5 V
(``r_mid_kohm``) and as the worst over the range (``r_worst_kohm``). A
second sampler sits in the whole analog top, loaded by dac_core in the
sample state, with its phases from kit buffers and vin through 10 kohm. Its
opening (``t_open_ns``) runs from az crossing vdd/2 to the later of its two
TG gates crossing vdd/2.

2.2 dac_drive
-------------

dac_drive drives dac_core, with 4 fF on each gate line as in
coeladder_analog, through twelve edges 100 ns apart. They take in the return
to sample, the edge from sample to the b7 trial (twice), every binary and
ladder trial change in both directions, and the mid-scale park. A path of a
leg is on while its gate is past vdd/2 (an NMOS gate above, a PMOS gate
below), and a vin TG is on while either half is. Where a leg changes path
at an edge, its gap is the time with no path on, and any time with two
paths on is counted as a negative gap. The deck checks that all 40 leg
changes occur, and prints each leg's smallest gap and the smallest of all
(``gap_ns``).

2.3 vaz
-------

The preamp, with a top plate of 21 units, powers up from zero and is
enabled in auto-zero. V_az (``vaz_v``) is the top-plate level averaged over
the last 0.5 us of 4 us. The power-up is used in place of an operating
point, which could land in the bias core's zero-current state.

2.4 hold
--------

The whole analog top auto-zeroes and samples as in cycles 0 to 5, and az
then stays open for 10 us. In the frozen cases the DAC stays in the b7
trial, and the input sets how far the top plate is thrown from V_az, 0.37 V
above it at 0 V and 0.37 V below it at 1.0 V, both of which saturate the
preamp, and not at all at 0.498 V. In the conversion cases the DAC runs the
trials of code 2 or code 253 and returns to the b7 trial, so both readings
are taken in the same state. The clock runs throughout, and every reading is
taken at the same point of its period. A b0 step after the hold gives the
LSB at the comparator in the same state (2.79 to 2.88 mV), so the droop in
LSB is a ratio of charges and does not depend on the preamp's input
capacitance. The deck prints the droop of the top plate (``top_droop_mv``,
``droop_lsb``) and that of the top plate against the hold node
(``diff_droop_lsb``), which is what the comparator sees.

3. Results
==========

The table below gives one row for each cell, bench and crossing. Seven of
the 52 rows fail, and each of them is a budget of the architecture rather
than a row of the specification. Every row of the specification holds at
every crossing, and codes 2 and 253 convert exactly at all six.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 40 16 8 16

   * - Cell
     - Bench
     - Crossing
     - Figure
     - Limit
     - Result
     - Run
   * - sampler
     - sampler
     - ss_hot
     - 1.67 kohm at 0.5 V (3.85 kohm worst), opens 15.06 ns after az
     - 20 kohm at 0.5 V, 5 to 15 ns
     - fail
     - make crossings, schematic
   * - sampler
     - sampler
     - ff_cold
     - 0.39 kohm at 0.5 V (1.39 kohm worst), opens 4.63 ns after az
     - 20 kohm at 0.5 V, 5 to 15 ns
     - fail
     - make crossings, schematic
   * - sampler
     - sampler
     - ff_hot_low
     - 0.95 kohm at 0.5 V (2.03 kohm worst), opens 8.03 ns after az
     - 20 kohm at 0.5 V, 5 to 15 ns
     - pass
     - make crossings, schematic
   * - sampler
     - sampler
     - ss_bcs
     - 1.81 kohm at 0.5 V (5.63 kohm worst), opens 10.38 ns after az
     - 20 kohm at 0.5 V, 5 to 15 ns
     - pass
     - make crossings, schematic
   * - sampler
     - sampler
     - ff_wcs
     - 0.53 kohm at 0.5 V (1.45 kohm worst), opens 6.74 ns after az
     - 20 kohm at 0.5 V, 5 to 15 ns
     - pass
     - make crossings, schematic
   * - sampler
     - sampler
     - tt_hot_high
     - 0.60 kohm at 0.5 V (1.76 kohm worst), opens 7.45 ns after az
     - 20 kohm at 0.5 V, 5 to 15 ns
     - pass
     - make crossings, schematic
   * - dac_drive
     - dac_drive
     - ss_hot
     - 0.92 ns, 40 leg changes
     - above 0 ns
     - pass
     - make crossings, schematic
   * - dac_drive
     - dac_drive
     - ff_cold
     - 0.37 ns, 40 leg changes
     - above 0 ns
     - pass
     - make crossings, schematic
   * - dac_drive
     - dac_drive
     - ff_hot_low
     - 0.59 ns, 40 leg changes
     - above 0 ns
     - pass
     - make crossings, schematic
   * - dac_drive
     - dac_drive
     - ss_bcs
     - 0.79 ns, 40 leg changes
     - above 0 ns
     - pass
     - make crossings, schematic
   * - dac_drive
     - dac_drive
     - ff_wcs
     - 0.45 ns, 40 leg changes
     - above 0 ns
     - pass
     - make crossings, schematic
   * - dac_drive
     - dac_drive
     - tt_hot_high
     - 0.50 ns, 40 leg changes
     - above 0 ns
     - pass
     - make crossings, schematic
   * - dac_core
     - ladder
     - ss_hot
     - 85.4 ns
     - 250 ns
     - pass
     - make crossings, schematic
   * - dac_core
     - ladder
     - ff_cold
     - 55.4 ns
     - 250 ns
     - pass
     - make crossings, schematic
   * - dac_core
     - ladder
     - ff_hot_low
     - 44.4 ns
     - 250 ns
     - pass
     - make crossings, schematic
   * - dac_core
     - ladder
     - ss_bcs
     - 56.8 ns
     - 250 ns
     - pass
     - make crossings, schematic
   * - dac_core
     - ladder
     - ff_wcs
     - 84.0 ns
     - 250 ns
     - pass
     - make crossings, schematic
   * - dac_core
     - ladder
     - tt_hot_high
     - 63.0 ns
     - 250 ns
     - pass
     - make crossings, schematic
   * - preamp
     - autozero
     - ss_hot
     - 91.8 deg
     - 60 deg minimum
     - pass
     - make crossings, schematic
   * - preamp
     - autozero
     - ff_cold
     - 96.0 deg
     - 60 deg minimum
     - pass
     - make crossings, schematic
   * - preamp
     - autozero
     - ff_hot_low
     - 95.6 deg
     - 60 deg minimum
     - pass
     - make crossings, schematic
   * - preamp
     - autozero
     - ss_bcs
     - 93.8 deg
     - 60 deg minimum
     - pass
     - make crossings, schematic
   * - preamp
     - autozero
     - ff_wcs
     - 95.4 deg
     - 60 deg minimum
     - pass
     - make crossings, schematic
   * - preamp
     - autozero
     - tt_hot_high
     - 95.5 deg
     - 60 deg minimum
     - pass
     - make crossings, schematic
   * - preamp
     - startup
     - ss_hot
     - 0.28 us
     - 2 us
     - pass
     - make crossings, schematic
   * - preamp
     - startup
     - ff_cold
     - 0.36 us
     - 2 us
     - pass
     - make crossings, schematic
   * - preamp
     - startup
     - ff_hot_low
     - 0.27 us
     - 2 us
     - pass
     - make crossings, schematic
   * - preamp
     - startup
     - ss_bcs
     - 0.29 us
     - 2 us
     - pass
     - make crossings, schematic
   * - preamp
     - startup
     - ff_wcs
     - 0.37 us
     - 2 us
     - pass
     - make crossings, schematic
   * - preamp
     - startup
     - tt_hot_high
     - 0.24 us
     - 2 us
     - pass
     - make crossings, schematic
   * - preamp
     - vaz
     - ss_hot
     - 0.417 V
     - 0.30 to 0.43 V
     - pass
     - make crossings, schematic
   * - preamp
     - vaz
     - ff_cold
     - 0.333 V
     - 0.30 to 0.43 V
     - pass
     - make crossings, schematic
   * - preamp
     - vaz
     - ff_hot_low
     - 0.393 V
     - 0.30 to 0.43 V
     - pass
     - make crossings, schematic
   * - preamp
     - vaz
     - ss_bcs
     - 0.283 V
     - 0.30 to 0.43 V
     - fail
     - make crossings, schematic
   * - preamp
     - vaz
     - ff_wcs
     - 0.490 V
     - 0.30 to 0.43 V
     - fail
     - make crossings, schematic
   * - preamp
     - vaz
     - tt_hot_high
     - 0.444 V
     - 0.30 to 0.43 V
     - fail
     - make crossings, schematic
   * - preamp
     - hold
     - ss_hot
     - 0.013 LSB frozen, 0.004 LSB over a conversion
     - 0.1 LSB
     - pass
     - make crossings, schematic
   * - preamp
     - hold
     - ff_hot_low
     - 0.259 LSB frozen, 0.059 LSB over a conversion
     - 0.1 LSB
     - fail
     - make crossings, schematic
   * - preamp
     - hold
     - ff_wcs
     - 0.198 LSB frozen, 0.046 LSB over a conversion
     - 0.1 LSB
     - fail
     - make crossings, schematic
   * - preamp
     - hold
     - tt_hot_high
     - 0.065 LSB frozen, 0.016 LSB over a conversion
     - 0.1 LSB
     - pass
     - make crossings, schematic
   * - latch
     - resolve
     - ss_hot
     - 11.8 ns
     - 400 ns
     - pass
     - make crossings, schematic
   * - latch
     - resolve
     - ff_cold
     - 4.2 ns
     - 400 ns
     - pass
     - make crossings, schematic
   * - latch
     - resolve
     - ff_hot_low
     - 7.3 ns
     - 400 ns
     - pass
     - make crossings, schematic
   * - latch
     - resolve
     - ss_bcs
     - 9.6 ns
     - 400 ns
     - pass
     - make crossings, schematic
   * - latch
     - resolve
     - ff_wcs
     - 5.7 ns
     - 400 ns
     - pass
     - make crossings, schematic
   * - latch
     - resolve
     - tt_hot_high
     - 6.1 ns
     - 400 ns
     - pass
     - make crossings, schematic
   * - coeladder_analog
     - first_conversion
     - ss_hot
     - codes 2 and 253 read 2 and 253, top plate -0.005 V to 0.30 V below vdda
     - 1 LSB, top plate -0.1 V to vdda
     - pass
     - make crossings, schematic
   * - coeladder_analog
     - first_conversion
     - ff_cold
     - codes 2 and 253 read 2 and 253, top plate -0.094 V to 0.63 V below vdda
     - 1 LSB, top plate -0.1 V to vdda
     - pass
     - make crossings, schematic
   * - coeladder_analog
     - first_conversion
     - ff_hot_low
     - codes 2 and 253 read 2 and 253, top plate -0.006 V to 0.33 V below vdda
     - 1 LSB, top plate -0.1 V to vdda
     - pass
     - make crossings, schematic
   * - coeladder_analog
     - first_conversion
     - ss_bcs
     - codes 2 and 253 read 2 and 253, top plate -0.097 V to 0.40 V below vdda
     - 1 LSB, top plate -0.1 V to vdda
     - pass
     - make crossings, schematic
   * - coeladder_analog
     - first_conversion
     - ff_wcs
     - codes 2 and 253 read 2 and 253, top plate -0.006 V to 0.47 V below vdda
     - 1 LSB, top plate -0.1 V to vdda
     - pass
     - make crossings, schematic
   * - coeladder_analog
     - first_conversion
     - tt_hot_high
     - codes 2 and 253 read 2 and 253, top plate -0.007 V to 0.52 V below vdda
     - 1 LSB, top plate -0.1 V to vdda
     - pass
     - make crossings, schematic

4. Open items
=============

4.1 Auto-zero level
-------------------

V_az at every corner is listed below. The figures at tt, ss and ff come from
a run of the vaz bench by ``signoff sim`` on the crossings configuration at
those corners, and the others from ``make crossings``.

=============  ========  ======
Corner         V_az      Result
=============  ========  ======
tt             0.382 V   pass
ss             0.322 V   pass
ff             0.418 V   pass
ss_hot         0.417 V   pass
ff_cold        0.333 V   pass
ff_hot_low     0.393 V   pass
ss_bcs         0.283 V   fail
ff_wcs         0.490 V   fail
tt_hot_high    0.444 V   fail
=============  ========  ======

At tt, 85 C and 1.32 V, V_az is 0.444 V, 14 mV above the 0.30 to 0.43 V
window, which settles the open item as a miss. The window is missed at
ss_bcs and ff_wcs as well, and the spread over the crossings (0.283 to
0.490 V) is wider than the window itself. The upper edge costs nothing at
1.32 V. The highest top-plate level in first_conversion is 0.805 V at
tt_hot_high and 0.851 V at ff_wcs, 0.515 V and 0.469 V below vdda. The
lower edge does bind, because the b7 trial of code 253 takes the top plate
about 0.38 V below V_az. At ss_bcs it reaches -0.097 V, 3 mV inside the
-0.1 V limit.

4.2 Top-plate hold
------------------

The droop of the top plate over 10 us is listed below for each case, in mV
at the comparator and in LSB. A positive droop is a rise.

=============  ================  ================  ================  ================  ================
Corner         0 V, frozen       0.498 V, frozen   1.0 V, frozen     Code 2, trials    Code 253, trials
=============  ================  ================  ================  ================  ================
ff             -1.107 mV, 0.385  +0.072 mV, 0.025  +0.723 mV, 0.257  -0.228 mV, 0.082  +0.170 mV, 0.059
ss_hot         -0.005 mV, 0.002  +0.006 mV, 0.002  +0.036 mV, 0.013  +0.004 mV, 0.001  +0.010 mV, 0.004
ff_hot_low     -0.141 mV, 0.049  +0.072 mV, 0.025  +0.730 mV, 0.259  +0.032 mV, 0.011  +0.168 mV, 0.059
ff_wcs         -0.128 mV, 0.044  +0.054 mV, 0.019  +0.562 mV, 0.198  +0.019 mV, 0.007  +0.131 mV, 0.046
tt_hot_high    -0.034 mV, 0.012  +0.019 mV, 0.007  +0.183 mV, 0.065  +0.009 mV, 0.003  +0.045 mV, 0.016
=============  ================  ================  ================  ================  ================

The comparator compares the top plate with the hold node, which drifts the
other way when the preamp is saturated. The droop of the one against the
other, in LSB, is listed below.

=============  ===========  ===========  ===========  ===========  ===========
Corner         0 V          0.498 V      1.0 V        Code 2       Code 253
=============  ===========  ===========  ===========  ===========  ===========
ff             0.434        0.002        0.285        0.117        0.092
ss_hot         0.006        0.000        0.015        0.001        0.003
ff_hot_low     0.097        0.002        0.258        0.023        0.044
ff_wcs         0.081        0.002        0.199        0.019        0.035
tt_hot_high    0.025        0.001        0.066        0.006        0.012
=============  ===========  ===========  ===========  ===========  ===========

At ff, 85 C and 1.32 V the top plate droops 0.385 LSB with the DAC frozen
in the b7 trial and the input at 0 V, 0.257 LSB with the input at 1.0 V, and
0.025 LSB at balance. As a frozen bound the hold therefore misses its
0.1 LSB budget by a factor of four. In a real conversion the preamp
saturates only in the first trials, and the droop over the trials of codes 2
and 253 is 0.082 and 0.059 LSB, within the budget. Against the hold node it
is 0.117 and 0.092 LSB. Both codes convert exactly at ff and at every
crossing. Of the frozen figure, 0.26 LSB is the gate tunnelling of the input
pair named in the open item (section 5.4), and the larger part at 0 V comes
from a mechanism not known before (section 5.3).

5. Failures
===========

No block stopped working at any crossing, so no cell was changed. Each
failure below gives the symptom, the cause found and the smallest mend.

5.1 Sampler opening
-------------------

Symptom
   The TG opens 4.63 ns after az at ff_cold and 15.06 ns after it at
   ss_hot, outside 5 to 15 ns.

Cause
   The delay is a 0.15/1.5 um PMOS charging a 38 fF cap_cmim, and its
   current spreads by 3.3 times over the crossings, more than the window's
   ratio of 3.

Mend
   None is needed for sampling. The az switch's gate passes vdd/2 0.07 to
   0.15 ns after az at every crossing, so the TG opens at least 4.5 ns after
   it, and the next event, sample falling, comes 1 us later. The budget
   should read 4 to 20 ns. Holding 5 to 15 ns would need a delay with less
   spread, such as a stage starved from the preamp's constant-gm bias.

5.2 Auto-zero level
-------------------

Symptom
   V_az is 0.283 V at ss_bcs, 0.490 V at ff_wcs and 0.444 V at
   tt_hot_high, against 0.30 to 0.43 V.

Cause
   V_az is I_D R_L, and the bias current is set by a fixed voltage across
   R_B (93 mV at 85 C, 56 mV at ss_bcs). R_L is all rhigh, while R_B is
   76 kohm of rhigh and 64 kohm of rppd, which flattens V_az over
   temperature. rhigh spreads by 25 % over the passive corners and rppd by
   10 % (the kit's model files), so R_L/R_B rises by 15 % from bcs to wcs.
   ff and ff_wcs differ only in their passives and give 0.418 and 0.490 V.

Mend
   The binding edge is the lower one, since the top plate's lowest point
   is V_az less 0.38 V and must stay above -0.1 V. The upper edge leaves
   0.47 V or more below vdda at 1.32 V. Lengthening the rhigh loads from
   127 um to 136 um would raise V_az by about 7 %, to 0.30 V at ss_bcs and
   0.52 V at ff_wcs, with the window moved to about 0.30 to 0.53 V. This
   was not run.

5.3 Top-plate droop from the latch reset
----------------------------------------

Symptom
   At ff, 85 C and 1.32 V, with the top plate 0.37 V above V_az (input
   0 V, b7 trial), the top plate falls 1.11 mV in 10 us (0.385 LSB, about
   160 pA). The same deck with the clock held still falls 0.14 mV (20 pA),
   which agrees with a DC run of the preamp alone.

Cause
   At every rising edge of clk the StrongARM's reset discharges its tail
   and inner nodes through the 10 um input pair, whose gate capacitance
   kicks op from 0.26 V down to -0.31 V. With op below ground the
   thick-oxide az switch, whose gate is at 0 V, conducts from the top plate
   for a few nanoseconds in each period. It is large only at ff with bcs
   passives, where op sits lowest at 85 C. ff_wcs and ff_hot_low give 0.044
   and 0.049 LSB.

Mend
   A T-switch on each side of the preamp. Each az switch becomes two
   thick-oxide halves in series, with the node between them tied to vssa by
   a small NMOS, whose gate is driven one inverter after the switch gates so
   that it turns on only once they are open. A trial of this change, which
   is not in this revision, gave 0.089 LSB frozen with the input at 0 V at
   ff and auto-zero phase margins of 89.6 to 95.8 deg at tt, ss and ff. The
   offset bench was not run with it.

5.4 Top-plate droop from gate tunnelling
----------------------------------------

Symptom
   With the top plate 0.37 V below V_az (input 1.0 V, b7 trial), the top
   plate rises 0.72 mV in 10 us (0.257 LSB) at ff and 0.259 LSB at
   ff_hot_low.

Cause
   Gate tunnelling of the input device, which is on hard with its gate near
   0.05 V, about 100 pA. This is the 111 pA of the open item. The T-switch
   of section 5.3 leaves it at 0.225 LSB.

Mend
   None small. A thick-oxide pair has no headroom at ss, and a smaller pair
   raises the offset. The frozen bound stands, while a real conversion moves
   the top plate back toward balance within a few trials (0.059 LSB at
   code 253).

5.5 Hold deck time step
-----------------------

Symptom
   The first hold run at ff with the input at 1.0 V stopped at 6.0 us with
   "timestep too small" at vref.

Cause
   A clock edge with the top plate near ground, and a maximum step of
   20 ns.

Mend
   The deck sets its maximum step to 5 ns, and every case then runs.

6. Rows for the sign-off configuration
======================================

The rows below met their limits at tt, ss and ff in a run of
``signoff sim`` on the crossings configuration at those corners, and each
costs about a minute a corner or less, timed once on a loaded machine (the
hold deck at ff, the others at ss).
They could join the project's configuration as project rows, with
top_plate_conversion at ff only.

=====================  =========  =========  =========  =========  ==============
Row                    Bench      tt         ss         ff         Run time
=====================  =========  =========  =========  =========  ==============
sampler_resistance     sampler    0.71 kohm  1.81 kohm  0.53 kohm  30 s
sampler_opening        sampler    7.93 ns    12.09 ns   5.81 ns    (same run)
break_before_make      dac_drive  0.57 ns    0.83 ns    0.42 ns    41 s
autozero_level         vaz        0.382 V    0.322 V    0.418 V    1 s
top_plate_conversion   hold                             0.082 LSB  66 s a code
=====================  =========  =========  =========  =========  ==============

The frozen hold row, top_plate_hold, misses at ff and would have to stand
pending until the droop of sections 5.3 and 5.4 is mended.
