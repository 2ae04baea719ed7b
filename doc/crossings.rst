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

Every figure below comes from the runs of ``make crossings`` on this
revision, with dac_core, preamp, latch and sampler extracted from their
layouts (capacitance) and dac_drive from its schematic, unless a section
names another run. The sequencer is co-simulated in first_conversion only.
Each part of the target was run by its own command line, as the Makefile
gives it, at two or three simulations at a time on a shared machine: the
ladder before the preamp's vx link and the sampler's passive delay were
drawn (neither is in the ladder bench), the sampler after them, and the
rest with the final preamp. Two runs stopped with "timestep too small" at
vref under the decks' 5 ns step limit (resolve at ff_wcs, the hold of code
253 at tt_hot_high). The crossings configuration now sets that limit to
2 ns at its corners, and both were run again with it (design note 6.9).

1. Corners
==========

The crossings are defined in ``crossings/coeladder_crossings.toml``, which
includes the project's sign-off configuration and adds the corners below.
Every corner sets vref to 1.0 V and a 2 ns step limit for the resolve and
hold decks.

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
its limit is used, and otherwise the budget of the block in the project's
configuration.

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
preamp             hold              droop over one conversion            0.1 LSB
latch              resolve           decision for 1 mV, from the trial    400 ns
coeladder_analog   first_conversion  error at codes 2 and 253             1 LSB
coeladder_analog   first_conversion  top-plate range                      -0.1 V to vdda
=================  ================  ===================================  ==================

The ladder row sweeps -20 and 85 C, so its runs are pinned to each crossing's
own temperature. The four block benches that only this project has are
described below.

2.1 sampler
-----------

A sampler on a steady supply, with sample and az high through kit buffers,
has vin swept from 0 to 1.0 V while a meter source holds vin_bus 2 mV above
vin. The current through the meter gives the TG resistance, printed at 0.5 V
(``r_mid_kohm``) and as the worst over the range (``r_worst_kohm``). A
second sampler sits in the whole analog top, loaded by dac_core in the
sample state, with its phases from kit buffers and vin through 10 kohm. Its
opening (``t_open_ns``) runs from az crossing vdd/2 to the later of its two
TG gates crossing vdd/2. The delay is a rhigh resistor charging a 135 fF
cap_cmim, detected by an inverter that switches near vdda - abs(Vtp)
(design notes 6.3 and 6.4).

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

The table below gives each cell's figure at each crossing. Every row of
the specification holds at every crossing, and codes 2 and 253 convert
exactly at all six. Three figures miss a block budget, marked with a star,
and each is discussed in section 4.

======================================  =========  =========  ==========  =========  =========  ===========
Cell, bench, figure                     ss_hot     ff_cold    ff_hot_low  ss_bcs     ff_wcs     tt_hot_high
======================================  =========  =========  ==========  =========  =========  ===========
sampler, TG at 0.5 V (kohm)             1.67       0.39       0.95        1.81       0.53       0.60
sampler, opening after az (ns)          12.26      6.81       7.17        8.54       10.99      8.87
dac_drive, smallest gap (ns)            0.94       0.38       0.61        0.81       0.46       0.52
dac_core, ladder settling (ns)          100.8      68.4       53.0        70.0       94.4       75.2
preamp, auto-zero margin (deg)          92.7       95.4       93.7        91.6       94.4       94.2
preamp, start-up (us)                   0.49       0.40       0.37        0.54       0.41       0.28
preamp, V_az (V)                        0.411      0.333      0.393       0.283 *    0.490 *    0.444 *
preamp, hold over code 2 (LSB)          0.001                 0.016                  0.013      0.004
preamp, hold over code 253 (LSB)        0.001                 0.032                  0.026      0.008
latch, resolve from the trial (ns)      100.0      58.0       64.0        71.4       61.1       62.0
first conversion, codes 2 and 253       exact      exact      exact       exact      exact      exact
lowest top plate (V)                    -0.003     -0.059     -0.003      -0.081     -0.003     -0.003
top plate's margin below vdda (V)       0.306      0.635      0.335       0.431      0.475      0.522
======================================  =========  =========  ==========  =========  =========  ===========

The ladder ran at -20 C for ff_cold and ss_bcs and at 85 C for the others.
The hold figures are the droop of the top plate against the hold node over
the trials of one conversion, read back in the b7 trial. At the locked ff
corner they are 0.016 and 0.033 LSB for codes 2 and 253. The resolve
figure is the shortest lead of the trial before the strobe at which both
signs still decide right, plus the latch's strobe-to-comp time there. The
hold at tt_hot_high and resolve at ff_wcs come from the reruns at 2 ns.

4. Budget misses
================

The sampler's opening, which missed its 5 to 15 ns window at ff_cold and
ss_hot before, lies inside it at every crossing with the passive delay
(6.81 to 12.26 ns), and at tt, ss and ff (design note 6.4).

4.1 Auto-zero level
-------------------

V_az is listed below at every corner. The figures at tt, ss and ff come
from a run of the vaz bench on this revision (signoff sim at tt, ss and
ff), the others from ``make crossings``.

=============  ========  ======
Corner         V_az      Result
=============  ========  ======
tt             0.382 V   pass
ss             0.321 V   pass
ff             0.418 V   pass
ss_hot         0.411 V   pass
ff_cold        0.333 V   pass
ff_hot_low     0.393 V   pass
ss_bcs         0.283 V   fail
ff_wcs         0.490 V   fail
tt_hot_high    0.444 V   fail
=============  ========  ======

V_az is I_D R_L with the current set by the thermal voltage across R_B.
R_L is all rhigh, while R_B is 76 kohm of rhigh and 64 kohm of rppd. Two
attempts on the schematic (design note 6.7) changed the rhigh share of
R_B from 0.25 to 1.0 and widened the bias mirror two and four times.
Neither moved ss_bcs or ff_wcs into the window, since the spread of about
1.7 against the window's 1.43 comes from the bias principle. The lower
edge binds through the top plate's lowest point, -0.081 V at ss_bcs
against -0.1 V, and the upper edge leaves 0.47 V or more below vdda at
1.32 V. The miss stands in the pending list.

4.2 Top-plate hold
------------------

The hold budget, 0.1 LSB of droop in a conversion, is met at every 85 C
corner (section 3). As a stress, the hold bench also freezes the DAC in the
b7 trial for a whole 10 us, with the input at 0 V (top plate 0.37 V above
V_az), at 0.498 V (balance) or at 1.0 V (0.37 V below). The droop of the
top plate (row top_plate_hold) and, after the slash, that against the hold
node are listed below in LSB.

=============  ===============  ===============  ===============
Corner         0 V              0.498 V          1.0 V
=============  ===============  ===============  ===============
ff             0.070 / 0.069    0.019 / 0.002    0.161 / 0.197
ss_hot         0.002 / 0.004    0.000 / 0.000    0.006 / 0.011
ff_hot_low     0.070 / 0.068    0.019 / 0.002    0.161 / 0.197
ff_wcs         0.060 / 0.055    0.018 / 0.001    0.124 / 0.156
tt_hot_high    0.014 / 0.017    0.002 / 0.001    0.042 / 0.050
=============  ===============  ===============  ===============

The frozen bound misses 0.1 LSB at 1.0 V at ff, ff_hot_low and ff_wcs.
This is the gate tunnelling of the preamp's input device, on hard with its
gate near 0.05 V. A quarter of the pair's area met the bound on the
schematic but raised the offset over 30 draws from 1.16 to 1.76 mV and
doubles the pair's flicker noise, so it was not kept (design note 6.8).
In a conversion the trials bring the top plate back toward balance within
a few cycles, and the droop over one conversion is 0.033 LSB at worst. The
frozen row, top_plate_hold, stays in the crossings configuration and in
the pending list.

The first crossings run found a second leak at 0 V (0.434 LSB at ff): every
latch reset kicked the preamp outputs below ground and opened the single
thick-oxide az switch. The az switches are T-switches since then (design
note 6.1).

5. Offset over 200 draws
========================

``make offset-draws`` ran the offset bench over 200 fixed-seed mismatch
draws at tt, against the row's 30, with dac_core, preamp and latch
extracted from their layouts (capacitance), on the mended preamp (loads
in common-centroid order, balanced outputs, the vx link drawn). The table
below sets it beside the row's 30 draws in the CI run of the same
revision.

=======================  ==========  ==========
Figure                   200 draws   30 draws
=======================  ==========  ==========
mean                     -0.074 mV   -0.061 mV
sigma                    0.348 mV    0.368 mV
worst draw               -0.961 mV   -0.961 mV
abs(mean) + 3 sigma      1.116 mV    1.165 mV
limit                    3 mV        3 mV
=======================  ==========  ==========

The 200 draws took 3,340 core-seconds (1,173 s at three simulations at a
time on a shared machine). Before the preamp was mended, the same target
gave a mean of 0.095 mV, a sigma of 0.329 mV, a worst draw of 0.914 mV and
1.080 mV.
