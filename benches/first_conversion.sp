coeladder first_conversion: first conversion after enable from power-down
* ============================================================================
* first_conversion.sp  power-down, enable, one conversion of code/256 V
* ============================================================================
* en rises at 4.3 us; the synchroniser releases the sequencer at 6 us, the
* conversion starts at 7 us and dout is read at cycle 14 + 500 ns. At
* cycle 5 + 200 ns, after az has opened, the pin steps to the far end of
* the range, which must not reach the held sample.

.include cells/coeladder_analog.spice
.include benches/sequencer_fixture.spice

.param code=128
.param level={code/256*vref}

* ---- supplies and references ---------------------------------------------
.include benches/supplies.spice

* ---- input through 10 kohm -----------------------------------------------
vin vin_s 0 PWL(0 0 {tramp} {level} 12.2u {level} 12.205u {code < 128 ? vref : 0})
rin vin_s vin 10k

* ---- clock and enable ----------------------------------------------------
vclk clk_s 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
xclk clk clk_s vddd 0 sg13g2_buf_2
ven  en_s  0 PWL(0 0 4.3u 0 4.302u {vdd})
xen  en en_s vddd 0 sg13g2_buf_1

* ---- converter -----------------------------------------------------------
xseq clk en comp sample az bias_en ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+    dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vddd 0  sequencer_fixture
xadc vin vref clk sample az bias_en ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+    comp vdda 0  coeladder_analog

* ---- output word ---------------------------------------------------------
bcode word 0 V = 128*u(v(dout7)-0.5*vdd) + 64*u(v(dout6)-0.5*vdd) + 32*u(v(dout5)-0.5*vdd)
+              + 16*u(v(dout4)-0.5*vdd) +  8*u(v(dout3)-0.5*vdd) +  4*u(v(dout2)-0.5*vdd)
+              +  2*u(v(dout1)-0.5*vdd) +      u(v(dout0)-0.5*vdd)

.option method=gear reltol=1e-4
.tran 5n 22u 0 20n

.meas tran code_out find v(word) at=21.5u
.meas tran error_lsb param='abs(code_out-code)'
.meas tran top_max_v max v(xadc.top) from=1u to=22u
.meas tran top_min_v min v(xadc.top) from=1u to=22u
.meas tran top_headroom_v param='vdd - top_max_v'

.end
