=========================================================
coeladder  8-bit 62.5 kS/s R-2R SAR ADC, IHP SG13G2
=========================================================

coeladder is an 8-bit successive-approximation ADC for the housekeeping
monitor of an optical-link transceiver. It digitizes the temperature,
supply, laser-bias and received-power monitor voltages over 0 to 1.0 V at
62.5 kS/s from a 1 MHz clock, and draws about 9 uW at 1.2 V. It is an R-2R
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
       without a running clock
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

Every figure of section 5 holds over the conditions below.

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

**Offset storage on the top plate.** During sampling the preamplifier's
input is shorted to its own output through the auto-zero switch, and its
other input holds the same level on a 1.6 pF capacitor, so the preamp's
offset is stored on the top plate and cancelled in every conversion. The
measured converter-referred offset is about 1 mV at |mean| + 3 sigma.

**Gated ladder.** The ladder is 160 kohm units of rhigh, 1 x 108 um, and
draws 3.1 uA from vref while on. A PMOS gate (10 um, 0.11 % of 2R at ff)
turns it on only in cycles 4 and 5 (to charge C0 to n5 before az opens)
and 9 to 13 (the b4 and ladder trials), so it costs about a third of its
static power.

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
no longer reach the floating top plate.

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

.. image:: img/top_plate.png
