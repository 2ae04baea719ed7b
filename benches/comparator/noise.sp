coeladder noise: comparator noise estimate from .noise
* ============================================================================
* noise.sp  comparator noise estimate from small-signal noise
* ============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the comparator's noise is estimated from .noise at two
* operating points of the comparator path, with the switch gates in the
* sample state as in offset.sp.
*
*   frozen    az closed: the noise of top less hold over every frequency,
*             which the opening az switches freeze on the top plate
*   decision  az open at the balance level: the preamp's output noise over
*             its whole band, over its gain from the converter input
*
* With az open the top plate and the hold node have no DC path, so each is
* tied to its balance level through 1 Gohm, whose pole near 100 Hz lies far
* below the band that is integrated (about 4 uV of its own noise above
* 10 kHz). Leakage through the tie moves each node off its level (6.7 mV
* at ff with the preamp extracted), so each tie is moved once by that gap.
* The latch's own noise, divided by the preamp's gain, is not in the
* estimate. A lone rhigh unit is run first to check that the kit's poly
* resistors make their 4kTR.

.include cells/dac_core.spice
.include cells/preamp.spice
.include cells/latch.spice

.param azlevel={vdd}

* ---- supplies and references ---------------------------------------------
vdda    vdda   0  {vdd}
vddd    vddd   0  {vdd}
vref    vref_s 0  {vref}
rref    vref_s vref 100
vin     vin_s  0  DC 0.5 AC 1
rin     vin_s  vin_bus 10k

* ---- phases --------------------------------------------------------------
* clk stays high, so the latch stays in reset and loads op and on as it
* does while the preamp settles.
vaz       az       0 {azlevel}
vbias_en  bias_en  0 {vdd}
vclk      clk      0 {vdd}

* ---- comparator path, switch gates in the sample state -------------------
xdac     top vin_bus vref
+        vdda 0 vdda 0  vdda 0 vdda 0  vdda 0 vdda 0  vdda 0 vdda 0
+        vdda 0 0
+        0 vdda  0 vdda  0 vdda  0 vdda
+        vdda 0  vdda
+        vdda 0  dac_core
xpreamp  top op on az bias_en vdda 0                                          preamp
xlatch   op on comp clk az bias_en vdda 0                                     latch
xw_top   top  0 cparasitic c=15f
xw_op    op   0 cparasitic c=14f
xw_on    on   0 cparasitic c=14f

* ---- balance ties for the open loop ----------------------------------------
vtie_top   tie_top  0 0
vtie_hold  tie_hold 0 0
rtie_top   tie_top  top          1e9
rtie_hold  tie_hold xpreamp.hold 1e9

* ---- lone rhigh unit -------------------------------------------------------
itest   0 probe DC 1u AC 1
xrtest  probe 0 0 rhigh w=1u l=108u
btemp   kelvin 0 V = temper + 273.15

.control
set numdgt=9

* ---- az closed: levels and the rhigh unit's resistance --------------------------
* Each analysis makes a plot of its own, so results travel in variables.
op
set top_level  = "$&v(top)"
set hold_level = "$&v(xpreamp.hold)"
set kelvin     = "$&v(kelvin)"
set rtest      = "$&v(probe)"
alter vtie_top  dc = $top_level
alter vtie_hold dc = $hold_level

* ---- rhigh check at 1 MHz, above its flicker corner ---------------------------
noise v(probe) itest lin 1 1meg 1meg
let density = onoise_spectrum
set density = "$&density"

* ---- az closed: frozen noise -------------------------------------------------
* Below the conversion rate the auto-zero cancels the noise, so the band
* starts at 10 kHz. onoise_total is the rms over the band.
noise v(top, xpreamp.hold) vin dec 20 10k 10g
set frozen = "$&onoise_total"

* ---- az open: decision noise -------------------------------------------------
alter vaz dc = 0
op
* The leakage onto each node flows through its tie, so each tie is moved by
* its node's gap once; the gap left after that is printed and checked.
let top_tie  = $top_level  - (v(top) - $top_level)
let hold_tie = $hold_level - (v(xpreamp.hold) - $hold_level)
set top_tie  = "$&top_tie"
set hold_tie = "$&hold_tie"
alter vtie_top  dc = $top_tie
alter vtie_hold dc = $hold_tie
op
set open_gap = "$&v(top)"
set hold_gap = "$&v(xpreamp.hold)"
ac lin 1 10k 10k
let gain = mag(v(op) - v(on))
set gain = "$&gain"
noise v(op, on) vin dec 20 10k 10g
set decision = "$&onoise_total"

* ---- figures -------------------------------------------------------------------
setplot const
let rhigh_noise_ratio = $density^2 / (4 * 1.380649e-23 * $kelvin * $rtest / 1u)
let frozen_top_v      = $frozen
let preamp_gain       = $gain
let decision_output_v = $decision
let decision_input_v  = $decision / $gain
let top_level         = $top_level
let tie_gap_v         = $open_gap - $top_level
let hold_level        = $hold_level
let hold_gap_v        = $hold_gap - $hold_level
print rhigh_noise_ratio frozen_top_v preamp_gain decision_output_v decision_input_v
print top_level hold_level tie_gap_v hold_gap_v
.endc

.end
