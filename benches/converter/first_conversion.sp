coeladder first_conversion: first conversion after enable from power-down
* ============================================================================
* first_conversion.sp  power-down, enable, one conversion of code/256 V
* ============================================================================

.include cells/coeladder_analog.spice

.param code=128
.param level={code/256*vref}

* ---- supplies and references ---------------------------------------------
.include benches/common/supplies.spice

* ---- sequencer, converter and output word -------------------------------
.include benches/converter/converter.spice

* ---- input through 10 kohm -----------------------------------------------
* The conversion starts at 3 us. At cycle 5 + 200 ns, after az has opened,
* the pin steps to the far end of the range, which must not reach the
* held sample.
vin vin_s 0 PWL(0 0 {tramp} {level} 8.2u {level} 8.205u {code < 128 ? vref : 0})
rin vin_s vin 10k

* ---- clock and enable ----------------------------------------------------
vclk clk_s 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
ven  en_s  0 PWL(0 0 0.8u 0 0.802u {vdd})

* reltol 2e-4 moves the top plate by under 5 uV against 1e-4 at tt, ss and
* ff (code 128), and saves a seventh of the run time.
.option method=gear reltol=2e-4
.save v(word) v(xadc.top)
.tran 5n 18u 0 20n

.meas tran code_out find v(word) at=17.5u
.meas tran error_lsb param='abs(code_out-code)'
.meas tran top_max_v max v(xadc.top) from=1u to=18u
.meas tran top_min_v min v(xadc.top) from=1u to=18u
.meas tran top_headroom_v param='vdd - top_max_v'

.end
