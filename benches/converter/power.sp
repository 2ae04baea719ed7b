coeladder power: analog and reference power over two conversions
* ============================================================================
* power.sp  analog and reference power at 62.5 kS/s
* ============================================================================
* Run by power.sh, which puts the corner's header and the cells ahead of
* this text and writes part.spice beside it. Conversion k starts at
* 3 us + 16 us k, and conversions 1 and 2 (start to stop, 19 us to 51 us)
* are averaged, so the enable and the bias start-up are left out.

.include coeladder_analog_top.spice
.include part.spice

* ---- supplies and references ---------------------------------------------
.include supplies.spice

* ---- sequencer, converter and output word -------------------------------
.include converter.spice

* ---- input: a slow ramp across the range ---------------------------------
* 0.1 V to 0.9 V over 85 us, advanced by shift.
vin vin_s 0 PWL(0 0 {tramp} {0.1+0.8*shift/(85u-tramp)} {85u-shift} 0.9)
rin vin_s vin 10k

* ---- clock and enable ----------------------------------------------------
vclk clk_s 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
ven  en_s  0 PWL(0 0 0.8u 0 0.802u {vdd})

* reltol 2e-4 and a 100 ns step limit moved the supply and reference
* currents by under 0.03 % against 1e-4 and 20 ns (11 us to 16 us at tt),
* and save a fifth of the run time.
.option method=gear reltol=2e-4
.save i(vdda) i(vref)
.tran 5n {stop} 0 100n

.meas tran idd  avg i(vdda) from={start} to={stop}
.meas tran iref avg i(vref) from={start} to={stop}
.meas tran analog_uw    param='-1e6*idd*vdd'
.meas tran reference_uw param='-1e6*iref*vref'
.meas tran analog_reference_uw param='analog_uw + reference_uw'

.end
