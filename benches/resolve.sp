coeladder resolve: 1 mV decisions after a full-scale opposite residue
* ============================================================================
* resolve.sp  comparator decision time at the converter input
* ============================================================================
* The phases come from PWL sources through kit buffers, not from the
* sequencer, so each case can set its own trial pattern. The input sits at
* the b7 trial level 0.498046875 V (8 - 1/32 units over 16) +/- 1 mV.
*   plus:  az to 6 us, trial 1111 at 7 us (comp 0), 1000 at 8 us (comp 1)
*   minus: az 11..16 us, trial 0000 at 17 us (comp 1), 1000 at 18 us (comp 0)
* The ladder runs from cycle 4 to cycle 6 of each case, so C0 holds vref/32.
* The strobes are the clk falls at 8.5 us and 18.5 us. Each decision must
* still stand at the end of the following clk-high phase.

.include cells/coeladder_analog.spice

.param trip=0.498046875 step=1m

* ---- supplies and references ---------------------------------------------
.include benches/supplies.spice

vin vin_s 0 PWL(0 0 {tramp} {trip+step} 10u {trip+step} 10.005u {trip-step})
rin vin_s vin 10k

* ---- clock and phases ----------------------------------------------------
vclk      clk_s 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
vbias_en  bias_en_s   0 PWL(0 0 1u 0 1.002u {vdd})
vaz       az_s        0 PWL(0 {vdd} 6u {vdd} 6.002u 0 11u 0 11.002u {vdd} 16u {vdd} 16.002u 0)
vsample   sample_s    0 PWL(0 0 1u 0 1.002u {vdd} 7u {vdd} 7.002u 0 11u 0 11.002u {vdd} 17u {vdd} 17.002u 0)
vdp3      dp3_s       0 PWL(0 0 7u 0 7.002u {vdd} 11u {vdd} 11.002u 0 18u 0 18.002u {vdd})
vdp2      dp2_s       0 PWL(0 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0)
vdp1      dp1_s       0 PWL(0 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0)
vdp0      dp0_s       0 PWL(0 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0)
vladder   ladder_en_s 0 PWL(0 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0 15u 0 15.002u {vdd} 17u {vdd} 17.002u 0)

xclk       clk       clk_s       vddd 0 sg13g2_buf_2
xbias_en   bias_en   bias_en_s   vddd 0 sg13g2_buf_1
xaz        az        az_s        vddd 0 sg13g2_buf_2
xsample    sample    sample_s    vddd 0 sg13g2_buf_2
xdp3       dp3       dp3_s       vddd 0 sg13g2_buf_1
xdp2       dp2       dp2_s       vddd 0 sg13g2_buf_1
xdp1       dp1       dp1_s       vddd 0 sg13g2_buf_1
xdp0       dp0       dp0_s       vddd 0 sg13g2_buf_1
xladder_en ladder_en ladder_en_s vddd 0 sg13g2_buf_1
xdl3       dl3       0           vddd 0 sg13g2_buf_1
xdl2       dl2       0           vddd 0 sg13g2_buf_1
xdl1       dl1       0           vddd 0 sg13g2_buf_1
xdl0       dl0       0           vddd 0 sg13g2_buf_1

* ---- converter analog top, comp into a kit input -------------------------
xadc vin vref clk sample az bias_en ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+    comp vdda 0  coeladder_analog
xrx  comp_rx comp vddd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.save v(clk) v(comp)
.tran 1n 19.6u 0 5n

* ---- plus: comp from 0 to 1 ----------------------------------------------
.meas tran before_plus find v(comp) at=8.45u
.meas tran t_plus trig v(clk) val='0.5*vdd' fall=8 targ v(comp) val='0.5*vdd' rise=1 td=8.4u
.meas tran held_plus find v(comp) at=9.45u

* ---- minus: comp from 1 to 0 ---------------------------------------------
.meas tran before_minus find v(comp) at=18.45u
.meas tran t_minus trig v(clk) val='0.5*vdd' fall=18 targ v(comp) val='0.5*vdd' fall=1 td=18.4u
.meas tran held_minus find v(comp) at=19.45u

* A decision of the wrong sign, or one that does not hold, reads 10 us.
.meas tran t_ns param='(before_plus < 0.5*vdd && held_plus > 0.5*vdd && before_minus > 0.5*vdd && held_minus < 0.5*vdd) ? 1e9*max(t_plus, t_minus) : 1e4'

.end
