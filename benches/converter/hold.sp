coeladder hold: top-plate droop with az open over one conversion
* ============================================================================
* hold.sp  top-plate droop over one conversion
* ============================================================================
* With walk = 0 the DAC stays frozen in the b7 trial, which at level 0 or
* 1.0 V throws the top plate 0.37 V off its auto-zero level and saturates
* the preamp. With walk = 1 it runs the trials of the code and returns to the
* b7 trial for the second reading. The LSB is taken from a b0 step in the
* same state, so the droop in LSB is a ratio of charges.

.include cells/coeladder_analog.spice

.param walk=0 code=253
.param level={code/256*vref}

* ---- trial bits of the code ----------------------------------------------
.param k7={floor(code/128) - 2*floor(code/256)}
.param k6={floor(code/64)  - 2*floor(code/128)}
.param k5={floor(code/32)  - 2*floor(code/64)}
.param k4={floor(code/16)  - 2*floor(code/32)}
.param k3={floor(code/8)   - 2*floor(code/16)}
.param k2={floor(code/4)   - 2*floor(code/8)}
.param k1={floor(code/2)   - 2*floor(code/4)}
.param k0={code            - 2*floor(code/2)}
.param drive={walk*vdd} b7={(1 - walk + walk*k7)*vdd}

* ---- supplies and references ---------------------------------------------
.include benches/common/supplies.spice

vin vin_s 0 PWL(0 0 {tramp} {level})
rin vin_s vin 10k

* ---- clock and phases ----------------------------------------------------
* az opens at 4 us and the b7 trial starts at 5 us, each trial one clock
* after the last, all on rising clk edges. The walk ends in the code at
* 13 us and returns to the b7 trial at 15 us. The ladder turns on at 16 us
* and b0 steps at 17 us.
vclk      clk_s       0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
vbias_en  bias_en_s   0 PWL(0 0 0.6u 0 0.602u {vdd})
vaz       az_s        0 PWL(0 {vdd} 4u {vdd} 4.002u 0)
vsample   sample_s    0 PWL(0 0 0.6u 0 0.602u {vdd} 5u {vdd} 5.002u 0)
vladder   ladder_en_s 0 PWL(0 0 3u 0 3.002u {vdd} 5u {vdd} 5.002u 0 8u 0 8.002u {drive}
+                           13u {drive} 13.002u 0 16u 0 16.002u {vdd})
vdp3      dp3_s       0 PWL(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u {b7} 15u {b7} 15.002u {vdd})
vdp2      dp2_s       0 PWL(0 0 6u 0 6.002u {drive} 7u {drive} 7.002u {k6*drive} 15u {k6*drive} 15.002u 0)
vdp1      dp1_s       0 PWL(0 0 7u 0 7.002u {drive} 8u {drive} 8.002u {k5*drive} 15u {k5*drive} 15.002u 0)
vdp0      dp0_s       0 PWL(0 0 8u 0 8.002u {drive} 9u {drive} 9.002u {k4*drive} 15u {k4*drive} 15.002u 0)
vdl3      dl3_s       0 PWL(0 0 9u 0 9.002u {drive} 10u {drive} 10.002u {k3*drive} 15u {k3*drive} 15.002u 0)
vdl2      dl2_s       0 PWL(0 0 10u 0 10.002u {drive} 11u {drive} 11.002u {k2*drive} 15u {k2*drive} 15.002u 0)
vdl1      dl1_s       0 PWL(0 0 11u 0 11.002u {drive} 12u {drive} 12.002u {k1*drive} 15u {k1*drive} 15.002u 0)
vdl0      dl0_s       0 PWL(0 0 12u 0 12.002u {drive} 13u {drive} 13.002u {k0*drive} 15u {k0*drive} 15.002u 0
+                           17u 0 17.002u {vdd})

xclk       clk       clk_s       vddd 0 sg13g2_buf_2
xbias_en   bias_en   bias_en_s   vddd 0 sg13g2_buf_1
xaz        az        az_s        vddd 0 sg13g2_buf_2
xsample    sample    sample_s    vddd 0 sg13g2_buf_2
xladder_en ladder_en ladder_en_s vddd 0 sg13g2_buf_1
xdp3       dp3       dp3_s       vddd 0 sg13g2_buf_1
xdp2       dp2       dp2_s       vddd 0 sg13g2_buf_1
xdp1       dp1       dp1_s       vddd 0 sg13g2_buf_1
xdp0       dp0       dp0_s       vddd 0 sg13g2_buf_1
xdl3       dl3       dl3_s       vddd 0 sg13g2_buf_1
xdl2       dl2       dl2_s       vddd 0 sg13g2_buf_1
xdl1       dl1       dl1_s       vddd 0 sg13g2_buf_1
xdl0       dl0       dl0_s       vddd 0 sg13g2_buf_1

* ---- converter analog top, comp into a kit input -------------------------
xadc vin vref clk sample az bias_en ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+    comp vdda 0  coeladder_analog
xrx  comp_rx comp vddd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.save v(xadc.top) v(xadc.xpreamp.hold)
* A 20 ns maximum step stopped at ff with the top plate near ground.
.param step_limit=5n
.tran 2n 17.6u 0 {step_limit}

* ---- droop over 10 us ----------------------------------------------------
* Read late in the clk-high phase, each time at the same point of the clock,
* and each time in the b7 trial with the ladder off.
.meas tran top_start   find v(xadc.top)          at=5.45u
.meas tran top_end     find v(xadc.top)          at=15.45u
.meas tran hold_start  find v(xadc.xpreamp.hold) at=5.45u
.meas tran hold_end    find v(xadc.xpreamp.hold) at=15.45u
.meas tran top_droop_mv  param='1e3*(top_end - top_start)'
.meas tran hold_droop_mv param='1e3*(hold_end - hold_start)'
.meas tran diff_droop_mv param='top_droop_mv - hold_droop_mv'

* ---- LSB at the comparator ------------------------------------------------
* The b0 step over one clock period, less a tenth of the droop.
.meas tran top_b0_before find v(xadc.top) at=16.45u
.meas tran top_b0_after  find v(xadc.top) at=17.45u
.meas tran lsb_mv param='1e3*(top_b0_after - top_b0_before) - 0.1*top_droop_mv'

.meas tran top_offset_mv param='1e3*top_start - 1e3*hold_start'
.meas tran droop_lsb      param='abs(top_droop_mv/lsb_mv)'
.meas tran diff_droop_lsb param='abs(diff_droop_mv/lsb_mv)'

.end
