coeladder power: analog and reference power over four conversions
* ============================================================================
* power.sp  analog and reference power at 62.5 kS/s
* ============================================================================
* Run by power.sh, which puts the corner's header and the cells ahead of
* this text. Conversions 1 to 4 (21 us to 85 us) are averaged, so the
* enable and the bias start-up are left out.

.include coeladder_analog_top.spice

* ---- supplies and references ---------------------------------------------
.include supplies.spice

* ---- sequencer, converter and output word -------------------------------
.include converter.spice

* ---- input: a slow ramp across the range ---------------------------------
vin vin_s 0 PWL(0 0 {tramp} 0.1 85u 0.9)
rin vin_s vin 10k

* ---- clock and enable ----------------------------------------------------
vclk clk_s 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
ven  en_s  0 PWL(0 0 2.3u 0 2.302u {vdd})

.option method=gear reltol=1e-4
.save i(vdda) i(vref)
.tran 5n 85u 0 20n

.meas tran idd  avg i(vdda) from=21u to=85u
.meas tran iref avg i(vref) from=21u to=85u
.meas tran analog_uw    param='-1e6*idd*vdd'
.meas tran reference_uw param='-1e6*iref*vref'
.meas tran analog_reference_uw param='analog_uw + reference_uw'

.end
