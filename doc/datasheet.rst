=========================================================
coeladder  8-bit 62.5 kS/s R-2R SAR ADC, IHP SG13G2
=========================================================

coeladder is an 8-bit successive-approximation ADC for the housekeeping
monitor of an optical-link transceiver. It digitizes the temperature,
supply, laser-bias and received-power monitor voltages over 0 to 1.0 V at
62.5 kS/s from a 1 MHz clock, and draws 10.19 uW at 1.2 V and 27 C (6.30 uW
from the analog supply and 1.46 uW from the reference on the transistors,
and 2.43 uW for the routed sequencer, as section 6 gives). It is an R-2R
charge-redistribution converter: a 4-bit binary cap_cmim array sets the
upper nibble, four unit capacitors driven from the taps of a gated rhigh
R-2R ladder set the lower nibble, and a half-LSB capacitor with offset
storage on the top plate completes a DAC of 21 units.

The IP is an analog top (coeladder_analog, five ngspice subcircuits) and a
sequencer (coeladder_seq, SystemVerilog), with a real-number model of the
analog top for the chip's simulations.

1. Pins
=======

The converter has the pins below. Digital levels are 0 and vdda.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - analog supply 1.08 to 1.32 V, ground
   * - vref
     - input
     - 1.0 V reference, from a source of 100 ohm or less
   * - vin
     - input
     - 0 to 1.0 V, from a source of 10 kohm or less
   * - clk
     - input
     - 1 MHz clock, 16 cycles a conversion
   * - en
     - input
     - high to convert; low powers down and resets at once, with or
       without a running clock. Hold en low until vdda is up. The
       sequencer has no power-on reset, so with en high at power-up the
       first drdy can carry a wrong code.
   * - dout[7:0]
     - output
     - result, valid from the rising edge of cycle 14 to the same edge of
       the next conversion
   * - drdy
     - output
     - high for one cycle (cycle 14) when dout is new

The sequencer drives the analog top through sample, az, bias_en,
ladder_en, dp[3:0] and dl[3:0], and reads comp back. These pins stay
inside the IP.

2. Operating conditions
=======================

The converter is designed for the conditions below. Each figure of
section 5 is signed off at the corner of its row, named beside it; the
crossings of these ranges that the three corners leave out were run on
the blocks outside CI (Blocks at the crossings of the ranges), and the
items they leave open are listed in section 8.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdda
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Reference vref
     -
     - 1.0 V
     -
   * - Reference source resistance
     -
     -
     - 100 ohm
   * - Input range
     - 0 V
     -
     - 1.0 V
   * - Input source resistance
     -
     -
     - 10 kohm
   * - Clock
     -
     - 1 MHz
     -

The reference must come from 100 ohm or less because the ladder draws
about 3 uA from vref while it is on, in the b4 trial and the four ladder
trials only. Through 1 kohm that step would cost about 0.7 LSB of DNL near
code 224; through 100 ohm it is 0.31 mV and is carried in the model.

3. Design
=========

3.1 Transfer
------------

The top plate obeys charge conservation. With w_g = C_g / C_T the weight
of group g on the top plate (array, wiring and preamp gate together),

::

    V_x - V_az = sum over g of w_g * V_g  -  w_s * V_in  -  w_0 * V_n5

The binary groups (8, 4, 2 and 1 units) take vref or ground in their
trials, the four ladder units take taps n1 to n4 (vref/2 to vref/16) or
ground, w_s is the weight of the sixteen sampling units and w_0 that of
the half-LSB unit C0. A bit is kept while V_x stays below V_az. One LSB is
3.906 mV at the input and about 2.8 mV at the comparator.

3.2 Design choices
------------------

**R-2R charge redistribution with 21 units.** A plain binary array for
8 bits needs 256 units. Here the lower nibble comes from four single units
on the taps of an R-2R ladder, so the whole DAC has 21 units of 73.5 fF
(7 x 7 um cap_cmim), 1.5 pF in all, which keeps the area and the
switching energy small while the unit stays large enough for 0.14 % of
mismatch.

**The half-LSB unit.** C0 holds n5 = vref/32 during sampling and goes to
ground in the trials. It shifts every transition down by half an LSB, so
each code is centred on its nominal level (code k on k/256 of vref) and
the quantization error is symmetric.

**Offset storage on the top plate.** During sampling each input of the
preamplifier is tied to its own drain through an auto-zero switch, the
top plate on one side and a 1.6 pF hold capacitor on the other, so the
preamp's offset is stored on the top plate and cancelled in every
conversion. The
converter-referred offset is 1.165 mV at abs(mean) + 3 sigma over 30
mismatch draws at tt (CI run, X).

**Gated ladder.** The ladder is 160 kohm units of rhigh, 1 x 108 um, and
draws 3.1 uA from vref while on. A PMOS gate (10 um, 0.11 % of 2R at ff)
turns it on only in cycles 4 and 5 (to charge C0 to n5 before az opens)
and 9 to 13 (the b4 and ladder trials), 7 of the 16 cycles, so it costs
less than half of its static power.

**sg13_lv transmission gates at 1.2 V.** Every switch is a thin-oxide
device on the 1.2 V supply. The input sampler and the vin legs are
transmission gates at L = 0.3 um, where this kit's threshold is lower
than at minimum length, so the gate stays under 20 kohm at mid-scale at
ss, 1.08 V and -20 C. Only the auto-zero switches are thick-oxide, as
T-switches, because a thin-oxide switch leaks too much onto the top plate
at 85 C.

**Delayed opening of the sampler.** The input gate opens 5 to 15 ns after
az falls, through a local falling-edge delay. The top-plate charge is
then frozen by the az switch first, and an input step during cycle 5 can
no longer reach the floating top plate. The delay is a rhigh resistor
charging a 135 fF MIM capacitor, read by an inverter that switches near
vdda - abs(Vtp), so it spreads 1.9 times over the operating ranges
against the window's 3.

**Mid-scale park.** Cycle 15 closes az with the array on the mid-scale
pattern. The top plate then moves by at most half the range when the
array meets the next input at cycle 0, so it stays inside the rails for
any pair of back-to-back inputs.

4. Timing
=========

Every sequencer action happens on a rising edge of clk. The DAC settles
from the rising edge to the falling edge, the comparator decides from the
falling edge, and the sequencer takes comp at the next rising edge. The
table below gives the conversion cycle by cycle.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cycle
     - Action at the rising edge
   * - 0
     - sample, az and bias_en high: sixteen units on vin, C0 on n5, ladder
       units on ground
   * - 4
     - ladder_en high, so n5 has settled when az opens
   * - 5
     - az low: the top-plate charge is frozen; the sampler opens 5 to 15 ns
       later
   * - 6
     - sample and ladder_en low, C0 to ground, b7 trial
   * - 7 to 9
     - previous bit decided, next binary trial; ladder_en high at cycle 9
   * - 10 to 13
     - ladder trials b3 to b0
   * - 14
     - b0 decided; dout and drdy; ladder_en low
   * - 15
     - az high with the mid-scale pattern

A low en clears every flop through its reset pin at once and is released
through a two-flop synchronizer, so the first conversion starts at the
third rising edge after en rises. The waveform below is one whole
conversion of code 165 on the transistors.

.. figure:: img/top_plate.png

   First conversion of code 165 after enable at tt, 1.2 V and 27 C (X),
   from the first_conversion bench run by make plots on this revision.

5. Electrical characteristics
=============================

The figures below come from the clean-clone CI run of this revision
(`.ci/run`, which signs off the converter and each drawn cell). Each is
tagged by its source:

- X: transistors, with dac_core, preamp, latch and sampler from their
  drawn layouts (capacitance extracted) and dac_drive from its schematic,
  the wires between the cells estimated, the sequencer co-simulated where
  it acts
- C: one drawn cell alone, extracted (the cell's own configuration)
- M: the real-number model, with parameters from block runs on X at the
  same corner. Its comp delay alone is a fixed 25 ns, above the 23.1 ns
  strobe to comp at ss, and no code depends on it because comp is read
  500 ns after the strobe.
- R: the sequencer's routed netlist (OpenROAD, OpenSTA)
- L: the sequencer's RTL in Icarus with the model

Each figure is the worst over the corners named beside it: tt (1.2 V,
27 C), ss (1.08 V, -20 C, wcs passives) and ff (1.32 V, 85 C, bcs
passives). A figure named at one corner was run at that corner only, as
its row sets.

.. list-table::
   :header-rows: 1
   :widths: 30 13 22 22 7

   * - Parameter
     - Limit
     - Figure
     - Corner, condition
     - Source
   * - Code error, back-to-back conversions (ten, in three parts)
     - 1 LSB
     - 0 LSB
     - tt, ss, ff
     - X
   * - Code error, first conversion after enable (eight levels)
     - 1 LSB
     - 0 LSB in all 24 runs
     - tt, ss, ff
     - X
   * - Offset after auto-zero, input-referred, abs(mean) + 3 sigma
     - 3 mV
     - 1.165 mV (mean -0.061 mV, sigma 0.368 mV, 30 draws)
     - tt, mismatch
     - X
   * - Offset without mismatch, input-referred
     - 1 mV (project row)
     - -0.133 mV
     - ff
     - X
   * - Sampler opening after az falls
     - 5 to 15 ns (cell budget)
     - 6.76 to 12.87 ns
     - tt, ss, ff
     - X
   * - Decision time for 1 mV after a full-scale residue, from the
       trial edge
     - 400 ns
     - 98.75 ns (75 ns lead and 23.1 ns to comp)
     - ss
     - X
   * - Strobe to comp, 1 mV after a full-scale residue
     -
     - 23.1 ns
     - ss
     - X
   * - Strobe to comp, latch alone, 1 mV
     - 50 ns (cell budget)
     - 30.2 ns
     - ss
     - C
   * - Ladder tap settling to 1 mV
     - 250 ns
     - 127.6 ns (-20 C), 100.8 ns (85 C)
     - ss
     - X
   * - DNL, worst of 200 mismatch draws
     - 0.5 LSB
     - 0.360 (tt), 0.328 (ss), 0.392 (ff) LSB
     - tt, ss, ff
     - M
   * - INL, worst of 200 draws
     - 0.5 LSB (stretch)
     - 0.216 (tt), 0.201 (ss), 0.263 (ff) LSB
     - tt, ss, ff
     - M
   * - SNDR, full-scale sine, worst of 200 draws
     - 47 dB (stretch)
     - 49.52 (tt), 49.54 (ss), 49.42 (ff) dB
     - tt, ss, ff
     - M
   * - Model against transistors, eight levels
     - 1 LSB
     - 0 LSB
     - tt, ss, ff
     - M, X
   * - Model against transistors, 127.25 and 127.75 LSB
     - 0 LSB (project row)
     - 0 LSB
     - tt, ss, ff
     - M, X
   * - Total power at 62.5 kS/s
     - 13 uW
     - 10.19 uW
     - tt
     - X, R
   * - Powered-down current, vdda and vref
     - 300 nA
     - 52.3 nA
     - ff
     - X
   * - Auto-zero loop phase margin
     - 60 deg
     - 89.0 deg
     - ss
     - X
   * - Bias start-up, from power-down and a supply ramp
     - 2 us
     - 0.47 us
     - ss
     - X
   * - Sampler resistance at mid-scale
     - 20 kohm (cell budget)
     - 1.81 kohm
     - ss
     - C
   * - Top plate, lowest and below vdda
     - -0.1 V, 0 V
     - -0.044 V, 0.395 V
     - ss
     - X
   * - Sequencer route violations
     - 0
     - 0
     - flow
     - R
   * - Sequencer setup and hold slack, 5 % derate
     - 0 ns
     - 19.63 ns, 0.131 ns
     - slow, fast
     - R
   * - Sequencer bench failures, unknown outputs after reset
     - 0
     - 0, 0
     - logic
     - L

The DNL and INL are the static transfer's, from a noise-free ramp of 64
points a code. The SNDR carries the comparator noise, which is an
estimate from .noise because ngspice has no periodic noise analysis and
its devices are silent in a transient. The table below gives that
estimate, input-referred, from the model bench's noise run at each
corner. The frozen part is the noise of the top plate less the hold node
with az closed, over 10 kHz to 10 GHz, and the decision part the preamp's
output noise over the same band divided by its gain. The latch's own
noise, divided by the preamp's gain, is not included.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Noise estimate (M, from .noise on X)
     - tt
     - ss
     - ff
   * - Frozen at az opening, rms
     - 174 uV
     - 150 uV
     - 194 uV
   * - At each decision, rms
     - 184 uV
     - 158 uV
     - 226 uV
   * - Comparator offset after auto-zero, no mismatch
     - 86 uV
     - 195 uV
     - 102 uV

.. figure:: img/dnl_inl.png

   DNL and INL over 200 mismatch draws at tt, ss and ff, their envelope
   and worst draw (M),
   from the model bench run by make plots on this revision.

.. figure:: img/spectrum.png

   Spectrum of a coherent full-scale sine at tt (M, comparator noise from
   .noise), from the same model run.

The DNL peaks at the 128 carry, where the eight b7 units meet the other
eight. Its systematic part, from the measured group weights and the
reference step, is 0.019 to 0.069 LSB (weights bench, X), and the rest is
unit mismatch (0.14 % per cmim unit and 0.51 % per rhigh unit, the kit's
figures).

6. Power
========

The power below is the average over four back-to-back conversions of a
slow input ramp at tt, 1.2 V and 27 C (power bench of the CI run).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Power
     - Source
   * - Analog supply (sampler, drivers, preamp, latch)
     - 6.30 uW
     - X, transient
   * - Reference (ladder while gated on, array charge)
     - 1.46 uW
     - X, transient
   * - Sequencer
     - 2.43 uW
     - R, OpenSTA report_power with activity from 12 back-to-back
       conversions of the routed netlist with the model
   * - Total
     - 10.19 uW
     -

The sequencer figure is an upper bound. OpenSTA counts each flip-flop
clock pin's default internal-power group on top of its conditional ones,
and without those groups the same activity reads 1.57 uW. Powered down,
the analog supply and reference draw 52.3 nA at ff, 1.32 V and 85 C.

7. Layout
=========

Four analog cells are drawn with the kit's PCells, each placed by
explicit coordinates in its own layout script. Each cell has 0 DRC errors
and an LVS match in its own configuration (CI run), and its extracted
netlist (capacitance) is what every converter bench simulates.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Cell
     - Size
     - Matching and wiring
   * - dac_core
     - 131.2 x 135.1 um
     - 21 units common-centroid in the inner 5 x 5 of a 7 x 7 array on a
       13.6 um pitch, inside a ring of dummies; each unit leaves for the
       switch row on its own Metal4 line under a vssa Metal5 mesh; the top
       plate is joined by TopMetal2 straps and led out on TopMetal2 to the
       cell's top edge; the ladder's 16 equal rhigh units are interleaved
       so that a linear gradient moves no tap ratio to first order, and
       the bottom-plate switches form one row below the array
   * - preamp
     - 111.4 x 85.9 um
     - input pair as a common-centroid quad with dummies; both rhigh loads
       as series halves in the order la1 lb1 lb2 la2, so that a linear
       gradient cancels, with dummies at the ends; mirrored auto-zero
       T-switches; op and on with like neighbours and wiring (20.3 and
       20.6 fF extracted); vx joined from the auto-zero switch to the
       input gates inside the cell by a Metal4 link mirrored to hold's;
       vx and hold on Metal3 with no clock or bottom-plate line beneath;
       the 1.6 pF hold capacitor beside the rows
   * - latch
     - 21.0 x 68.7 um
     - StrongARM, NOR hold latch and clock gating in rows mirrored about
       the cell's axis, both input legs crossing the same wires; two
       0.3/1 um gates at the clock gating row's ends hold bias_en under
       the antenna ratio
   * - sampler
     - 25.8 x 22.1 um
     - input transmission gate with its gates contacted on the inner side,
       beside no strap of vin or vin_bus; the opening delay's 135 fF
       capacitor at the other end, with its rhigh resistor beneath

The sequencer, through the stock sg13g2_stdcell flow, is 160 cells on a
110.3 x 110.3 um die.

.. image:: img/dac_core.png

.. image:: img/preamp.png

.. image:: img/latch.png

.. image:: img/sampler.png

8. Verification
===============

Every figure of section 5 is held by a row of the converter's sign-off
configuration or of a drawn cell's own, run on every landing at the
corners named beside the figure. Five planted faults are run as patches
on a copy, and the CI run catches each of them, as the table below
gives.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Fault
     - Row
     - Reading
   * - Start-up injector left out of the preamp bias, in the schematic
       and the layout
     - bias_startup
     - 9.95 us at ss
   * - az line drawn on Metal2 beneath the preamp's vx line at the
       auto-zero switch (DRC and LVS clean)
     - offset_mean
     - 2.68 to 3.71 mV at tt, ss and ff, no mismatch
   * - b7 top plates drawn over their bottom-plate rims
     - weights_carry_dnl
     - 0.44 to 0.60 LSB
   * - One b6 unit wired to the b5 line
     - dnl
     - 16.2 to 16.3 LSB
   * - dl no longer cleared at cycle 0 and at the park
     - sequencer_bench
     - 18,335 failures

The items still open are listed in signoff/pending. They are the block
budgets missed at the crossings of the operating ranges (Blocks at the
crossings of the ranges), the sequencer's 2.0 uW share of the power, and
the ladder's use as a calibration DAC toward 10 bits, which is not built.
Every bench's own measurement has a known-answer test in make test.
