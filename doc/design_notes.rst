==============================
coeladder design notes
==============================

Each note records a failure met while designing, as symptom, cause and
fix. Figures are from the schematic, with the bench and corner named.

1. Preamplifier
===============

1.1 Auto-zero switch leakage
----------------------------

Symptom
   Thin-oxide auto-zero switches leaked 134 pA at L = 0.13 um and 1.4 nA
   at L = 1 um onto the top plate at ff 85 C, against a budget of 50 pA.

Cause
   A longer channel lowers this kit's threshold, so the long-channel
   remedy makes the leakage worse.

Fix
   Thick-oxide NMOS switches (sg13_hv_nmos 2u/0.45u) leak 5 to 17 pA with
   0.5 to 0.8 V across them, and still give 55 kohm at ss.

1.2 Auto-zero level out of its window
-------------------------------------

Symptom
   A moderate-inversion bias core with an all-rhigh resistor set V_az to
   0.39, 0.51 and 0.67 V at ss, tt and ff, against 0.30 to 0.43 V.

Cause
   The inversion level and rhigh's -2300 ppm/K made I R_L rise far faster
   than PTAT over the corners.

Fix
   A weak-inversion core (K = 8) and a bias resistor of 76 kohm rhigh in
   series with 64 kohm rppd, whose +170 ppm/K flattens the slope. The
   opchar run gives 0.324, 0.382 and 0.418 V at ss, tt and ff.

1.3 Loop gain with no crossover
-------------------------------

Symptom
   Breaking only the top-plate gate gave a return ratio that never
   reaches 0 dB (-1.3 dB peak), so no phase margin could be read.

Cause
   The hold side's auto-zero loop stays closed and absorbs half of the
   signal, which leaves a return ratio of A/(A + 2).

Fix
   The autozero bench reports the differential loop, worked out from the
   single break and a read of the hold node. A copy of the cell with the
   hold gate brought out as a port agreed within 0.5 deg.

1.4 Gate tunnelling onto the top plate
--------------------------------------

Symptom
   111 pA flows into the top plate at ff 85 C while the top plate sits
   0.38 V below its auto-zero level, above the 50 pA hold budget.

Cause
   Gate tunnelling of the thin-oxide input device. A 40u/0.5u pair drew
   359 pA. A thick-oxide pair has no headroom at ss.

Fix
   The pair was reduced to 16u/0.25u and an output clamp limits the swing,
   which leaves 111 pA. It stays open as a budget item: the output only
   saturates in the first trials, about 0.1 LSB. The first_conversion runs
   at ff for codes 2 and 253 are the test that shows it in the code.

2. DAC core and sampler
=======================

2.1 Vin legs too weak at ss
---------------------------

Symptom
   The 1.2 um vin-leg transmission gates of the small groups reached
   21 kohm at ss -20 C 1.08 V (block sweep), above the 20 kohm budget.

Cause
   Both halves of the gate are near threshold there for mid-scale inputs.

Fix
   1.4 um at L = 0.3 um, which gives 17.9 kohm worst case. The sampler
   itself went from L = 0.13 um (17 kohm peak near 0.55 V) to 0.3 um
   (5.6 kohm worst case).

2.2 Power-down leakage of the switch logic
------------------------------------------

Symptom
   dac_core drew 32 nA at ff 1.32 V 85 C in power-down (block run).

Cause
   Every single-NMOS inverter leaked about 0.5 nA, and in this kit an
   NMOS leaks more, not less, as its channel grows (1.9 nA/um at 0.13 um,
   10 nA/um at 0.3 um at ff 85 C).

Fix
   Stacked NMOS pairs at L = 0.13 um in every local gate, PMOS at
   L = 0.5 um: 23.5 nA.

2.3 Sampler delay too short at ff
---------------------------------

Symptom
   The first delay opened the sampler 3.1 ns after az at ff, against a
   few nanoseconds wanted after the az switch opens.

Cause
   The delay PMOS was too strong for its 24 fF load.

Fix
   A 0.15/1.5 um PMOS charging a 38 fF cap_cmim: 4.6 ns at ff -20 C, 7.9 ns
   at tt, 12 to 15 ns at ss.

3. Latch
========

3.1 Offset at the edge of its budget
------------------------------------

Symptom
   The first cut had a latch offset sigma of 2.88 mV over 30 draws at tt.

Cause
   A strong tail with a 5/1 um pair gave a gain of only about 3.5 ahead
   of the regeneration pairs.

Fix
   A weak 0.3/1 um tail and a 10/0.5 um pair, which keep the pair in weak
   inversion: 1.50 mV.

3.2 Decision energy
-------------------

Symptom
   160 fJ a decision at tt.

Cause
   After the decision the tail and drains charged to vdda, and the charge
   on the 5 um2 pair was dumped at every reset.

Fix
   Stop devices gated by the outputs pinch the tail off once one output
   is high: 107 fJ at tt. The winning output still idles below vdda, which
   leaves 232 fJ at ff.

3.3 Hold latch undefined in power-down
--------------------------------------

Symptom
   With both StrongARM outputs low, a NOR hold latch has no defined state,
   and a symmetric operating point can leave it metastable and drawing
   current in power-down.

Cause
   The hold state of the NOR latch is also its power-down state.

Fix
   The q side of the hold latch takes bias_off as a third input, so comp
   rests at 0 while bias_en is low.

4. Whole converter and benches
==============================

4.1 Operating point failing at ss
---------------------------------

Symptom
   convert, first_conversion (7 of 24 runs), resolve at ss and two offset
   draws at tt stopped with "Transient op failed, timestep too small".

Cause
   The operating point of the whole circuit with its latches, bias loop
   and floating top plate did not converge, and the transient fallback
   failed as well.

Fix
   Every whole-circuit bench ramps vdda, the digital supply, vref and the
   input from zero in 0.5 us, so the operating point is the trivial one
   and the circuit powers up as on chip. All of them ran at ss afterwards.

4.2 Sequencer bits reversed in co-simulation
--------------------------------------------

Symptom
   A co-simulated counter counted from the wrong input.

Cause
   d_cosim maps the first node of its list to the most significant bit of
   the module's vector.

Fix
   The wrapper assigns the sequencer's ports with that order, and the
   fixture lists clk, en, comp and the outputs from the top bit down.

4.3 Offset bench reading the wrong edge
---------------------------------------

Symptom
   The first offset runs never found a trip.

Cause
   Below the held level the comparator keeps the bit, so comp starts at 1
   and falls at the trip; the bench waited for a rise. The az phase had also
   started low, leaving the top plate floating at the operating point.

Fix
   The bench starts in auto-zero and looks for the falling edge, and reads
   -99 mV when the first strobe already shows the trip.

4.4 Resolve bench sampling C0 at ground
---------------------------------------

Symptom
   The first resolve deck held ladder_en low through auto-zero.

Cause
   With the ladder off, n5 sits at ground instead of vref/32, so C0 takes
   no half-LSB charge and the trial level moves by half an LSB, which
   swamps the 1 mV input.

Fix
   The deck runs the ladder from cycle 4 to cycle 6 of each case, as the
   sequencer does.

4.5 Offset search taking a bit before its first strobe
------------------------------------------------------

Symptom
   The first binary-search offset deck kept the top bit on an edge ahead
   of the first strobe, and its first trial sat at the bottom of the range
   instead of the held level.

Cause
   The bridge's first value reads as a clock edge in Icarus, and d_cosim
   passes only changes of an output to the simulator, so a start value set
   at time zero never reached the input source.

Fix
   The search arms on its first whole clock period and sets the start word
   1 ns after time zero.

4.6 Weight bench signs disagreeing
----------------------------------

Symptom
   The first weight run gave up and down weights 0.76 % apart for C0 and
   0.24 % apart for b4 at tt (schematic), against an expected few 0.01 %.

Cause
   The floating top plate drifts by a few uV/us from gate leakage once az
   opens, which adds to one sign's step and takes from the other's.

Fix
   Each sign's step is taken less half the drift between the two base
   states, which leaves 0.02 % on the schematic.

5. Drawn DAC core
=================

5.1 Wire estimates refused by LVS
---------------------------------

Symptom
   LVS of the drawn core stopped on the schematic's ideal elements
   (the cparasitic wire estimates of dac_core).

Cause
   A drawn cell's schematic must hold only devices that the layout
   contains.

Fix
   The estimates were taken out of cells/dac_core.spice. Every converter
   bench now runs on the extracted core, which carries the real wiring.

5.2 Ladder row judged on the schematic
--------------------------------------

Symptom
   In signoff/dac_core.toml, with dac_drive listed as a cell without a
   layout, the ladder row was judged on the schematic.

Cause
   A row whose bench holds a listed cell with no layout counts as a
   schematic result.

Fix
   dac_drive is not listed there. The ladder deck includes its schematic
   as the gate drivers of the core under test.

5.3 Slow tie growth in the own LU.b script
------------------------------------------

Symptom
   The LU.b script took 26 s on one IO pad cell of the kit.

Cause
   Growing guard-ring ties with holes by a disk is slow in klayout.db.

Fix
   The ties are cut into convex pieces and each is summed with a convex
   disk, which takes 0.7 s with the same result.

5.4 Carry DNL of the first drawn array
--------------------------------------

Symptom
   The weights bench on the first drawn core read a 128-carry DNL of
   -0.20 LSB at tt, -0.19 at ss and -0.21 at ff (extracted), against a
   0.25 LSB row.

Cause
   Each unit's bottom-plate coupling to the top plate ranged from 0.76 fF
   (b7 units) to 0.94 fF (b5) and 1.18 fF (C0), set by the length and side
   of its Metal5 tab, its line's exposure and where the top-plate straps
   ended. The eight b7 units carried about 0.9 fF less than their share.

Fix
   Every unit drops to Metal4 at the same place on its rim and runs its
   own line down the channel under a vssa Metal5 mesh that fills every
   channel and gap; the top plate is joined by TopMetal2 straps that run
   past the end units. Every unit then couples 0.497 to 0.501 fF, and the
   worst carry reads 0.013 LSB at tt, 0.012 at ss and 0.025 at ff.

5.5 Outer single units reading high
-----------------------------------

Symptom
   With shields in the channels only, b4 and C0 read 0.035 fF above the
   other units (extracted).

Cause
   The edges of their Metal4 lines fringed up to TopMetal1 strap segments
   over the row gaps.

Fix
   No TopMetal1 crosses a gap; TopMetal2 straps join the units, and the
   mesh also fills the gaps.

5.6 Top-plate wiring over its budget
------------------------------------

Symptom
   The first mesh version put 67.8 fF of wiring on the top plate, against
   60 fF.

Cause
   The TopMetal2 straps and their rung ran over the dummy rows and coupled
   to vssa.

Fix
   The straps stop just past the end gaps, the rung lies in the gap above
   row 2, and the mesh keeps 0.6 um from every plate: 55.0 fF.

6. Crossings
============

6.1 Top plate drained by the latch reset
----------------------------------------

Symptom
   At ff, 85 C and 1.32 V, with the DAC frozen in the b7 trial and the
   input at 0 V, the top plate fell 1.11 mV in 10 us (0.385 LSB, about
   160 pA), eight times what a DC run of the preamp predicts (hold bench).

Cause
   Every StrongARM reset kicks op and on from about 0.26 V to -0.31 V
   through the input pair's gate capacitance. With op below ground the
   thick-oxide az switch, gate at 0 V, conducts from the top plate for a
   few nanoseconds each period.

Fix
   Each az switch is a T of two thick-oxide halves with the middle tied to
   vssa by a small NMOS, driven one inverter after the switch gates so it
   closes only once they are open. The frozen figure at 0 V fell to
   0.088 LSB, and the droop over a conversion against the hold node to
   0.024 and 0.045 LSB for codes 2 and 253 (extracted core). The
   auto-zero phase margin is 89.6 to 95.8 deg.

6.2 Sampler opening outside its window
--------------------------------------

Symptom
   The sampler TG opened 4.63 ns after az at ff_cold and 15.06 ns after it
   at ss_hot, outside 5 to 15 ns (make crossings, schematic).

Cause
   The delay is a weak PMOS charging 38 fF, and its current spreads by 3.3
   times over the crossings, more than the window's ratio of 3.

Fix
   None made. The az switch's gate passes vdd/2 within 0.15 ns of az at
   every crossing, so bottom-plate sampling holds with 4.5 ns to spare,
   and the next event is 1 us later. The miss is listed.

6.3 Sampler delay set by rhigh and cmim
---------------------------------------

Symptom
   With the weak PMOS and the drawn 26 fF capacitor, the sampler bench at
   the nine corners of crossings/coeladder_crossings.toml read 3.65 ns at
   ff_cold to 11.53 ns at ss_hot on the schematic, and make crossings read
   4.96 to 15.48 ns extracted.

Cause
   Mobility, threshold and supply all move the PMOS current the same way,
   so the delay follows the MOS corners in full.

Fix
   The PMOS is now a 1/0.3 um switch that charges az_b through a
   0.5 x 14 um rhigh (41 kohm) into a 4.6 x 19.5 um cap_cmim (135 fF), with
   the resistor drawn under the MIM. R times C spreads 2.6 times over the
   corners, from ff (hot, bcs) to ss (cold, wcs). The detector after az_b
   is a 2/0.3 um PMOS against a 0.15/1 um NMOS, so it switches near
   vdda - |Vtp|, earlier in the rise of az_b when the MOS is slow and cold,
   which takes out part of that spread. The sizes came from a sweep of the
   delay stage alone at the nine corners. The same bench read 6.22 ns (ff)
   to 11.53 ns (ss) on the schematic and 7.26 ns (ff) to 13.85 ns (ss)
   extracted, inside the window but 1.15 ns from its upper edge.

6.4 Sampler opening centred in its window
-----------------------------------------

Symptom
   With the 14 um resistor the extracted opening reached 13.85 ns at ss.

Cause
   The extracted converter opens the sampler 13 to 30 % later than the
   schematic, and the resistor had been sized on the schematic.

Fix
   The rhigh is 12.5 um long (37 kohm at tt). The sampler bench at the
   nine corners reads as follows.

   =============  ==========  =========
   Corner         Schematic   Extracted
   =============  ==========  =========
   tt             7.78 ns     9.14 ns
   ss             10.60 ns    12.87 ns
   ff             5.74 ns     6.76 ns
   ss_hot         9.99 ns     12.26 ns
   ff_cold        5.90 ns     6.81 ns
   ff_hot_low     5.90 ns     7.17 ns
   ss_bcs         6.58 ns     8.54 ns
   ff_wcs         9.73 ns     10.98 ns
   tt_hot_high    7.60 ns     8.87 ns
   =============  ==========  =========

   The TG resistance is unchanged (1.81 kohm at ss, sampler configuration,
   which passes DRC and LVS), and the az switch still opens within 0.5 ns
   of az. The power-down current reads 52.3 nA at ff (powerdown bench,
   four cells extracted) against 46.1 nA before. The rise is the channel
   leakage of the 0.15/1 um detector NMOS, 6 nA at ff and 85 C, since long
   NMOS channels leak more in this kit. A 0.15/0.13 um NMOS in series under
   it cuts that to 0.2 nA, but in the sweep of the delay stage it widened
   the spread from 1.84 to 1.98 times, so it was not taken.

6.5 Auto-zero level outside its window
--------------------------------------

Symptom
   V_az read 0.283 V at ss_bcs, 0.490 V at ff_wcs and 0.444 V at
   tt_hot_high, against 0.30 to 0.43 V.

Cause
   R_L is all rhigh, while R_B is half rhigh and half rppd to flatten V_az
   over temperature. rhigh spreads 25 % over the passive corners and rppd
   10 %, so R_L over R_B moves 15 % from bcs to wcs.

Fix
   None made. The lower edge binds through the top plate's lowest point,
   which stays inside its -0.1 V limit at ss_bcs (-0.097 V, make
   crossings); the upper edge leaves 0.47 V or more below vdda at 1.32 V.
   Longer loads would move the whole spread up and break the upper edge at
   1.08 V. The miss is listed.

6.6 Hold bench stopping at ff
-----------------------------

Symptom
   The hold run at ff with the input at 1.0 V stopped with "timestep too
   small" at vref.

Cause
   A clock edge with the top plate near ground met a maximum step of
   20 ns.

Fix
   A 5 ns maximum step in the deck.

6.7 Auto-zero level over the crossings, attempts
------------------------------------------------

Symptom
   V_az left its 0.30 to 0.43 V window at three crossings (note 6.5).

Cause
   V_az is I_D R_L, and the constant-gm bias sets I_D from R_B and the
   thermal voltage, so V_az follows R_L/R_B and the absolute temperature
   as well as the process and supply.

Fix
   Two attempts were simulated on the schematic at the six crossings and
   at tt, ss and ff with the vaz bench (signoff sim on the crossings
   configuration, --schematic). Neither was kept.

   The rhigh share of R_B, 0.54 as built, was set to 0.25, 0.75 and 1.0
   at the same 140 kohm. The extremes moved by less than 5 mV: ss_bcs
   read 0.282, 0.283, 0.284 and 0.286 V, ff_wcs 0.494, 0.490, 0.487 and
   0.484 V. The split trades the passive corners against temperature and
   leaves the spread near 1.7 against the window's 1.43.

   The bias mirror and tail were widened two and four times at the same
   length, so that the tail keeps its headroom at 1.08 V and -20 C. Every
   corner moved up, ss_bcs to 0.298 and 0.309 V but ff_wcs to 0.525 and
   0.552 V, so the spread grew.

   The spread is set by the bias principle. A level referred to vref
   through a replica loop would hold it, which is an architecture change
   for a later revision. The miss stays listed with the as-built figures.

6.8 Frozen hold against the pair area
------------------------------------

Symptom
   With the DAC frozen 10 us in the b7 trial and the input at 1.0 V, the
   top plate droops 0.161 LSB at ff and ff_hot_low, 0.197 LSB against the
   hold node (make crossings, row top_plate_hold), against 0.1 LSB.

Cause
   Gate tunnelling of the input pair, about 110 pA at ff, which scales
   with the gate area.

Fix
   One attempt was simulated on the schematic and not kept. The pair's
   four halves were narrowed from 8 um to 4 um and 2 um at the same
   length (hold bench at ff, level 1.0 V, --schematic). The droop fell
   from 0.231 LSB to 0.108 and 0.042 LSB, and against the hold node from
   0.265 LSB to 0.142 and 0.076 LSB. At 2 um the
   offset over 30 draws at tt rose from 1.16 mV to 1.76 mV on the
   schematic (offset bench, --schematic), a third of the 3 mV row's
   margin, and the pair's flicker noise, which dominates the comparator's
   noise estimate, doubles in rms. Over a whole conversion the droop is
   0.045 LSB as built, so the 10 us stress case does not justify that
   cost, and the miss stays listed.

6.9 Resolve and hold stopping at the hot crossings
--------------------------------------------------

Symptom
   With the four cells drawn, the resolve run at ff_wcs and the hold run
   of code 253 at tt_hot_high stopped with "timestep too small" at vref
   (make crossings).

Cause
   vref is a 100 ohm source into about 10 fF of wiring and the switches'
   junctions, so it is the stiffest node of the deck, and a bottom-plate
   edge met the 5 ns step limit there.

Fix
   The step limit is a parameter of both decks (5 ns), and the crossings
   configuration sets it to 2 ns at its six corners. Both runs then
   finished (resolve 61.1 ns at ff_wcs, hold 0.008 LSB at tt_hot_high).
   At the locked ff corner the hold figure moved by under 0.0001 LSB at
   2 ns against 5 ns, for a third more run time, so CI keeps 5 ns.

7. Model and sequencer
======================

7.1 Model draws too slow in Icarus
----------------------------------

Symptom
   Two draws of the model with the sequencer RTL (a ramp of 8192
   conversions and a sine of 1024) took 6.1 s in Icarus, so 200 draws
   would take about 10 minutes a corner, and the dnl fault reruns them at
   every corner.

Cause
   Every conversion runs 16 clock cycles of the RTL with real arithmetic
   in an interpreted simulator.

Fix
   The model bench runs a Verilator build of the same sources
   (build/model/Vmodel_tb, made by `make build`), at 0.13 s a draw. The
   sequencer bench and the reset test stay in Icarus.

7.2 Code density scattered by the comparator noise
--------------------------------------------------

Symptom
   With the noise estimate on, the ramp of 32 points a code read a worst
   DNL of 0.42 LSB over 200 draws at tt, against 0.36 LSB with the noise
   off (model bench, tt).

Cause
   The noise of about 0.07 LSB rms moves each transition from one ramp
   point to the next, so a code's count scatters by one or two hits out of
   32, which reads as 0.05 LSB rms of false DNL.

Fix
   The ramp runs with the noise off and 64 points a code, so the DNL and
   INL are the static transfer's to 1/64 LSB. The sine keeps the noise,
   which the SNDR figure needs.

7.3 Noise estimate dominated by flicker noise
---------------------------------------------

Symptom
   The first estimate of the noise frozen at az opening read 11.6 mV at
   the top plate (noise bench, tt).

Cause
   Two errors. The integration started at 1 Hz, where the preamp's
   flicker noise is large but is cancelled by the auto-zero of every
   conversion, and the deck took the square root of onoise_total, which
   ngspice already gives as an rms voltage.

Fix
   The band runs from 10 kHz to 10 GHz and onoise_total is used as it is:
   0.126 mV at the top plate, 0.177 mV at the input.

7.4 Held ladder bits hidden by the park
---------------------------------------

Symptom
   A sequencer that no longer cleared dl at cycle 0 passed every check of
   the sequencer bench.

Cause
   The mid-scale park at cycle 15 clears dl too, so the cycle-0 clear is
   redundant in back-to-back conversions.

Fix
   None needed in the RTL. The planted logic fault
   (tests/faults/dl_held_in_sample.patch) removes both clears, and the
   bench then reads code 15 for code 16 after 15.

7.5 Sequencer power over its share
----------------------------------

Symptom
   OpenSTA's report_power on the first routed sequencer read 2.52 uW at
   typical, against the 2.0 uW share of the power row (power bench, tt).

Cause
   Most of it is the 27 flip-flops' clock pins, toggling at 1 MHz every
   cycle, and the clock tree's buf_4 cells. OpenSTA also adds each input
   pin's default internal-power group on top of its conditional ones, so
   the clock pins count about 2.5 times their energy in the Liberty.

Fix
   Clock-tree buffers of sg13g2_buf_2 bring it to 2.43 uW, which the power
   bench keeps as an upper bound (total 10.12 uW against 13 uW). A Liberty
   copy without the default groups, outside the project, read 1.57 uW.
   Clock gating of the idle flops is not built, and the share stays listed
   in signoff/pending.

7.6 Switching activity missing from the routed netlist
------------------------------------------------------

Symptom
   Only 24 of 535 pins took their activity from the VCD of back-to-back
   conversions.

Cause
   The gate-level simulation dumped the top level alone, so the cell pins
   had no activity and OpenSTA fell back to its defaults.

Fix
   The VCD holds two levels, and every pin is annotated.

7.7 Clock tree's dummy load without parasitics
----------------------------------------------

Symptom
   The sequencer_flow bench refused the routed result, with one driver
   unannotated by the extracted parasitics.

Cause
   The clock tree's dummy load cell has no output net.

Fix
   The bench fails only on an unannotated driver that has loads.

8. Drawn comparator and sampler, third review's repairs
========================================================

8.1 Resolve bisection too slow
------------------------------

Symptom
   The first bench timed from the trial edge searched the shortest lead
   by bisection, each step a transient with its own auto-zero, too slow
   for a bench that runs at three corners in CI.

Cause
   Every step repeated the auto-zero and the full-scale opposite residue
   for one lead and one sign.

Fix
   One transient auto-zeroes each sign once and then decides at seven
   leads, 500 ns down to 50 ns (resolve bench). The figure is the
   shortest lead down to which every decision holds, plus the latch's
   time there; the grid's steps are its resolution.

8.2 A comparison in ngspice's let doing nothing
-----------------------------------------------

Symptom
   A comparison written with < in a let gave no result; in a small deck
   run with ngspice 45, "let c = a < b" left c reading 2.998e8.

Cause
   In a .control block the < is taken as input redirection from a file
   named b, and the let is not run; c then reads as ngspice's built-in
   constant, the speed of light.

Fix
   Every comparison in the benches is written with lt, gt, le and ge.

8.3 Convert and agreement transients too long
----------------------------------------------

Symptom
   With the extracted cells, the single transients of convert and
   agreement ran for longer than the 300 s a run may take in CI's packing.

Cause
   Each converted every level back to back in one transient, so one
   ngspice thread carried the whole bench.

Fix
   The level lists are cut into parts, each a transient of its own that
   starts from a conversion of the previous level, run side by side. The
   agreement bench takes one level list for both the transistors and the
   model, with 127.25 and 127.75 LSB in one part so that the 128 carry is
   crossed back to back.

8.4 b6 line still coupled to b7
-------------------------------

Symptom
   After b6 left the track between the two b7 lines, extraction of
   dac_core still gives 20.0 fF from bottom6 to bottom7, against 29.3 fF
   before.

Cause
   The rest is where the b6 line passes the b7 units' bottom-plate bars
   in the array, not the parallel run.

Fix
   None: the weights bench's group weights and carry DNL take the
   extracted coupling, and their rows are met. It adds switching charge
   that settles within the trial.

8.5 Latch Metal4 spine ends
---------------------------

Symptom
   DRC of the first drawn latch reported M4.b, the Metal4 space, where
   the tail and rst spines stand on one axis.

Cause
   Each spine ran 0.25 um past its last via, so the two ends on the same
   x came closer than the rule allows.

Fix
   The spines end 0.2 um past their vias (the via enclosure still holds);
   DRC is 0 (latch configuration).

8.6 Sampler opening moved by the drawn delay wiring
---------------------------------------------------

Symptom
   With the sampler drawn, the az_b node carried about 6 fF of wiring on
   top of its 38 fF delay capacitor, and the sampler opened later after
   az.

Cause
   The delay is the weak pull-up's current into the az_b capacitance, so
   it grows with every femtofarad of wire.

Fix
   The delay capacitor is 4.2 um x 4.2 um (26 fF), so with the wiring the
   load is near its schematic figure. The opening still lies outside its
   5 to 15 ns window at the two extreme crossings (Blocks at the crossings
   of the ranges, section 4.1), as before, and stays listed in
   signoff/pending.

8.7 Sampler gate lines beside the input straps
----------------------------------------------

Symptom
   In the first sampler layout the TG's gate lines ran beside the Metal2
   straps of vin and vin_bus from the NMOS to the PMOS.

Cause
   Each gate was contacted on the far side of its device and led past the
   straps, so every sampler edge coupled onto the input.

Fix
   The straps are Metal2 over each device and Metal4 between the rows,
   and the gates are contacted on the inner side, beside no strap.

8.8 Planted start-up fault no longer reaching the benches
---------------------------------------------------------

Symptom
   Once the preamp was drawn, its planted fault, which left the start-up
   injector out of the schematic, no longer reached the start-up bench of
   the converter.

Cause
   The converter's benches take the preamp's extracted netlist, which
   still held the injector drawn in the layout.

Fix
   The planted fault leaves the injector out of the schematic and the
   layout (tests/faults/startup_injector_missing.patch), and the
   bias_startup row catches it.

8.9 Noise run off its balance level at ff
-----------------------------------------

Symptom
   With the preamp extracted, the model and agreement benches gave no
   parameters at ff: the open-loop noise run's top plate sat 6.7 mV off
   its balance level, past the 5 mV that model_params.py accepts.

Cause
   With az open, the leakage onto the top plate at 85 C flows through its
   1 Gohm tie, and the drawn cell's junctions leak more than the
   schematic's estimate.

Fix
   The noise deck moves each tie (top plate and hold node) by its node's
   gap once and checks the gap that is left, on both nodes: 0.20 mV and
   0.21 mV at ff, the preamp's gain 5.276 against 5.258 before. The ties
   stay at 1 Gohm, so their own noise is unchanged.

8.10 Two layout builds deleting each other's files
--------------------------------------------------

Symptom
   Two planted faults whose builds redraw a cell failed in the same run,
   one with "No such file or directory: /tmp/ptap1_code_pre.py" from the
   kit's PCell library and the other with a PCell that came back empty.

Cause
   The kit's PCell library writes each preprocessed module under the
   temporary folder by a fixed name and deletes it after loading, so two
   KLayout runs side by side delete each other's files.

Fix
   Each layout script runs with TMPDIR set to a folder of its own under
   build/tmp. Four cells built side by side with make -j4 then give the
   same GDS as built one at a time (XOR of every layer empty).

8.11 CI over its time with the cells extracted
----------------------------------------------

Symptom
   With four cells extracted, make test took 36.5 minutes and 11,301
   core-seconds on 8 cores, against the specification's 30-minute aim and
   the 11,000 core-second budget. Run with the own tests beside the
   converter at normal priority, a clean-clone CI took 30.5 minutes and
   11,053 core-seconds, and at the lowest priority three runs of the
   offset bench's own test passed their time-out unstarted.

Cause
   The own tests, the bench tests and the cells' sign-offs ran one after
   another before the converter's sign-off. Run beside it at the same
   priority, they slowed its transients, whose CPU time grew by about a
   tenth. The dl fault also rebuilt the routed flow, which its row does
   not read.

Fix
   The short own tests run first. The converter's sign-off then runs in
   the background with the bench tests and the cells' sign-offs beside it
   at the lowest priority, their time-outs stretched by patience 4. The
   converter's transients run at reltol 2e-4 (under 5 uV on the top plate
   against 1e-4 at tt, ss and ff, a seventh less time), agreement converts
   in five parts of two levels, power computes the sequencer's share
   beside its transient, and the dl fault remakes only the co-simulation
   image. The clean-clone CI took 25.4 minutes and 9,167 core-seconds.

9. Drawn comparator, fourth review's repairs
============================================

Figures are from the extracted layout, with the configuration named.

9.1 Preamp loads mismatched by a gradient
-----------------------------------------

Symptom
   The two rhigh loads stood in the order la1 la2 lb2 lb1, so a linear
   gradient in sheet resistance across the bank mismatched the loads by
   the whole gradient, an offset that the common-centroid pair does not
   cancel.

Cause
   Each load's two series halves stood side by side, joined at the bottom
   by a short Metal1 bar.

Fix
   The halves stand in the order la1 lb1 lb2 la2 between the dummies. The
   nla joint runs on Metal2 over the nlb joint, which stays on Metal1.
   DRC 0 and LVS match (preamp configuration).

9.2 Unequal loads on the preamp outputs
---------------------------------------

Symptom
   Extraction gave 18.8 fF on op and 21.2 fF on on, summed over every
   other net, an uneven load on the latch's inputs.

Cause
   Above the pair, on ran between op and the vssa bus all the way to the
   loads, while op faced open field on one side. Below the switches, op's
   gate bus lay beside the aztie bus and on's did not, and the clamps'
   strips were not mirror images, so op and on reached different buses.

Fix
   Over the pair the buses run cs, op, vssa, on, so each output has vssa
   on one side. The two clamp gate buses share one track between the
   aztie bus and the row below, and the right clamp is the mirror of the
   left. Extraction gives 20.16 fF on op and 20.59 fF on on (preamp
   configuration), with 0.62 fF from aztie to each.

9.3 Latch bias_en over the antenna ratio
----------------------------------------

Symptom
   The kit's antenna deck (Ant.b) flagged the latch's bias_en gates with
   a cumulative ratio of 212.0 on Metal3 and 258.6 from Metal4 up,
   against 200.

Cause
   bias_en drives only two small gates (0.0585 um2 together) but runs on
   tracks in two channels and a Metal4 spine.

Fix
   Two NMOS gates of 0.3 um x 1 um on bias_en (xganta, xgantb), their
   source and drain on vssa, stand at the ends of the clock gating row.
   The ratio is 18.2, so the route at the converter's level may add about
   120 um2 of metal before the limit. An n+ antenna diode (dantenna) was
   tried first; with its model the latch bench at ss ran for more than
   8 minutes without finishing, against 9 s without it, so it was left
   out. The deck runs in `make rules` on every drawn cell and finds no
   violation.

9.4 Top-plate join left at the converter's level
------------------------------------------------

Symptom
   The top plate reached the preamp through two ports, vx at the input
   gates and vx_az at the auto-zero switch, joined by name in
   coeladder_analog, so neither the preamp's LVS nor its extraction saw
   the wire between them.

Cause
   The autozero bench broke the loop between these two ports, and the
   autozero_pm row read its phase margin from that break (note 1.3).

Fix
   The preamp has a single port vx. A Metal4 link mirrored to the hold
   link joins the switch row's vx bus to the gates' bus inside the cell.
   The loop is now broken in a copy of the netlist. The autozero bench
   is a command bench (autozero.sh), and preamp_break.py adds to a copy
   of the netlist that signoff supplies the subcircuit preamp_break, the
   preamp with the gates of the pair's four fingers moved from vx to a
   port of their own. The deck drives that port through the same
   inductor and capacitor as before. The script stops when it finds no
   preamp or any other number of gate fingers on vx.

   The preamp configuration gives DRC 0, an LVS match with 7 ports and
   bias_startup 0.475 us at ss. Extraction puts 20.26 fF on op, 20.59 fF
   on on and 5.95 fF on vx, against 20.16, 20.59 and 4.77 fF (vx) plus
   0.58 fF (vx_az) before. In the converter configuration the phase
   margin is 93.5, 89.0 and 95.5 deg at tt, ss and ff, against 93.5,
   88.8 and 95.5 deg with the old break, so no corner moves by more than
   0.2 deg. The nominal offset is -0.09 mV and the auto-zero level
   0.382 V at tt. The planted az fault now runs beneath the switch row's
   vx line, couples 3.24 fF and reads 3.09 mV on offset_mean at tt.

10. Benches of the fourth review
================================

10.1 Power transient the longest single run
-------------------------------------------

Symptom
   The power bench's transient at tt took 672 s on one core in CI and
   finished after every other run. Run with signoff sim at tt (drawn
   cells extracted, dac_drive from its schematic) on this machine beside
   other work, it took 512 s of wall time and 499 core-seconds, and 519 s
   and 519 core-seconds in a second run, for 10.1802 uW in total
   (analog_uw 6.2903, reference_uw 1.4598).

Cause
   One ngspice process carried the whole 85 us, of which the 21 us of
   start-up and conversion 0 are not averaged, at reltol 1e-4 with a
   20 ns step limit.

Fix
   The four averaged conversions run in two parts side by side, each from
   power-up. The second part's ramp is 32 us ahead, so its conversions 1
   and 2 see the levels of conversions 3 and 4 and follow a conversion of
   the level before, as in one long run. Enable rises at 0.8 us, so each
   part ends at 51 us, and the transient runs at reltol 2e-4 with a
   100 ns step limit, which moved the supply and reference currents by
   under 0.03 % over 11 us to 16 us at tt. Conversions now sample the
   ramp 2 us earlier, about 19 mV lower. Two runs of the same signoff sim
   read 10.1779 uW (analog_uw 6.2872, reference_uw 1.4606), in 201 s and
   216 s of wall time and 395 and 424 core-seconds.

10.2 Readings that passed on a broken report
--------------------------------------------

Symptom
   Crafted reports fed to the benches' own scripts (known-answer tests of
   the block, power and sequencer benches) passed where they must fail:
   a timing run with no constrained path read a slack of 1e39 ns, an
   annotation report cut after its first pin read no unannotated net, a
   report_power total that was not the sum of its columns was taken as
   it stood, and a power window past the end of the transient read 0.

Cause
   OpenSTA's worst_slack answers about 1e39 when nothing is constrained,
   ngspice averages over what it has when a window passes the end of the
   run, and the scripts read each line without checking it against the
   report's own counts and sums.

Fix
   sequencer_flow.tcl fails on a slack beyond 1e6 ns and when the drivers
   listed differ from the report's counts, sequencer_power.tcl fails
   unless the total is internal plus switching plus leakage power, and
   power.sh fails unless every part averages over exactly its window.

10.3 Command benches' parts beyond the cores
--------------------------------------------

Symptom
   In the CI run of the signed-off converter the load stood at 22 on
   8 cores while the convert and agreement parts ran, each part taking
   330 to 420 s against about 200 s alone.

Cause
   signoff runs the three corners of each command bench at once, and each
   run started its parts side by side (three for convert, five for
   agreement with three block runs beside them), more than twenty
   simulations in all.

Fix
   Every simulation of a command bench takes one of as many lock files as
   there are cores (benches/common/command_deck.sh), so the parts of all
   the command benches together never ask for more cores than the machine
   has, and a 2-core machine runs them two at a time. The first CI run
   with the slots ran every command bench's simulations one at a time:
   signoff sets OMP_NUM_THREADS=1, which nproc obeys, so the cores are
   now read from getconf, with a known-answer test under that setting.

10.4 The az fault rerunning 30 draws
------------------------------------

Symptom
   The planted az fault reran the 30-draw offset row, about 400 s on one
   core, after every other run of the converter's sign-off had ended.

Cause
   The fault was aimed at the locked offset row, whose 30 draws it reran
   serially.

Fix
   A project row, offset_mean, holds the nominal draw's offset within
   1 mV at tt, ss and ff, the part of the 3 mV row that the 0.65 mV sigma
   allocation leaves. The fault is aimed at it and reads about 3.1 mV at
   tt against 0.09 mV as built (signoff sim of offset with no mismatch),
   in three short runs.

10.5 CI over its time on a slower machine
-----------------------------------------

Symptom
   The clean-clone CI of this revision took 37.6 minutes and 12,786
   core-seconds on 8 cores, against the 30-minute aim and the 11,000
   core-second budget. The converter's rows took 23.0 minutes, its
   faults 11.0.

Cause
   The rows' phase is bound by CPU time, about 10,000 core-seconds on
   8 cores, and the converter's transients (agreement, convert and
   first_conversion) are 58 % of it. This machine ran the same circuits
   1.4 times slower than the one that measured 9,167 core-seconds: a
   convert part took 274 core-seconds against 192, and convert at tt on
   the circuits of that revision took 805 core-seconds here, as in this
   run.

Fix
   Five cuts were made or tried. The simulator slots (note 10.3), the az
   fault on the nominal offset (note 10.4) and the power transient in two
   parts (note 10.1) are kept. A 50 ns step limit in the sequence and
   first_conversion decks, against 20 ns, left every code and the
   top-plate figures within 10 uV but saved only 4 % on convert and 11 %
   on a first conversion at tt (signoff sim side by side), and was not
   kept. Ending the weights deck's auto-zero at 1.8 us instead of 2.5 us
   saves a fifth of its time but reads weights_sign 0.252 % at ss against
   0.2 % (signoff sim on a copy), so the settling stays. The budget stays
   listed as ci_time. A cut of this size needs fewer transistor-level
   runs, which the locked rows fix.

10.6 Latch and auto-zero readings on stand-ins
----------------------------------------------

Symptom
   On ideal stand-ins (tests/test_cell_answers.py), a latch whose comp
   moved between the 2.45 us read and the strobe read 30 ns and passed,
   and the auto-zero margin read about 0.6 deg high with a pole at
   10 kHz.

Cause
   The latch deck took the largest of its four delays, so a negative
   delay was dropped. The auto-zero deck took its DC phase at 100 Hz,
   which already holds part of the first pole's lag.

Fix
   Each latch delay must be positive, or t_ns reads 500. The DC phase is
   the nearest multiple of 180 deg. On the extracted preamp the margin
   moved by about 0.03 deg (signoff sim of autozero at tt, ss and ff).

10.7 Converter decks without their fixture
------------------------------------------

Symptom
   After the benches were grouped by block, first_conversion at the
   crossings stopped with "there is no file sequencer_fixture.spice".

Cause
   converter.spice includes the fixture by a name relative to its own
   folder, and the fixture had moved to benches/sequencer.

Fix
   The fixture sits in benches/converter beside the harness that
   includes it, and first_conversion was run again at tt before the CI
   run.
