coeladder sampler: input TG resistance and opening delay
* ============================================================================
* sampler.sp  TG resistance over the input range, opening after az
* ============================================================================

.include cells/coeladder_analog.spice

.param level=0.5

* ---- TG resistance, sampler alone on a steady supply -------------------------
.include benches/sampler/sampler_resistance.spice

* ---- opening in the converter, cycles 0 to 5 --------------------------------
.include benches/common/supplies.spice

vin vin_s 0 PWL(0 0 {tramp} {level})
rin vin_s vin 10k

vclk      clk_s       0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
vbias_en  bias_en_s   0 PWL(0 0 0.6u 0 0.602u {vdd})
vaz       az_s        0 PWL(0 {vdd} 3.6u {vdd} 3.602u 0)
vsample   sample_s    0 PWL(0 0 0.6u 0 0.602u {vdd})
vladder   ladder_en_s 0 PWL(0 0 2.6u 0 2.602u {vdd})

xclk       clk       clk_s       vddd 0 sg13g2_buf_2
xbias_en   bias_en   bias_en_s   vddd 0 sg13g2_buf_1
xaz        az        az_s        vddd 0 sg13g2_buf_2
xsample    sample    sample_s    vddd 0 sg13g2_buf_2
xladder_en ladder_en ladder_en_s vddd 0 sg13g2_buf_1
xdp3       dp3       0           vddd 0 sg13g2_buf_1
xdp2       dp2       0           vddd 0 sg13g2_buf_1
xdp1       dp1       0           vddd 0 sg13g2_buf_1
xdp0       dp0       0           vddd 0 sg13g2_buf_1
xdl3       dl3       0           vddd 0 sg13g2_buf_1
xdl2       dl2       0           vddd 0 sg13g2_buf_1
xdl1       dl1       0           vddd 0 sg13g2_buf_1
xdl0       dl0       0           vddd 0 sg13g2_buf_1

xadc vin vref clk sample az bias_en ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+    comp vdda 0  coeladder_analog

.option method=gear reltol=1e-4
.csparam half={0.5*vdd}

.control
save v(az) v(xadc.xsampler.on) v(xadc.xsampler.on_b) v(xadc.xpreamp.azs)

* ---- opening after az falls ---------------------------------------------------
* The TG is open once both gates are past vdd/2, so the later edge counts.
tran 0.1n 3.8u 0 2n
meas tran t_az      when v(az)=half fall=1
meas tran t_on      when v(xadc.xsampler.on)=half fall=1 td=3.5u
meas tran t_on_b    when v(xadc.xsampler.on_b)=half rise=1 td=3.5u
meas tran t_switch  when v(xadc.xpreamp.azs)=half fall=1 td=3.5u
let t_open_ns = (max(t_on, t_on_b) - t_az)*1e9
let az_switch_ns = (t_switch - t_az)*1e9
echo "t_open_ns = $&t_open_ns"
echo "az_switch_ns = $&az_switch_ns"
.endc

.end
