coeladder sampler_tg: input TG resistance and opening delay, sampler alone
* ============================================================================
* sampler_tg.sp  TG resistance and opening after az, sampler alone
* ============================================================================

.include cells/sampler.spice

.param level=0.5

* ---- TG resistance, sampler alone on a steady supply -------------------------
.include benches/sampler/sampler_resistance.spice

* ---- opening, loads as in the converter --------------------------------------
.include benches/common/supplies.spice

vin     vin_s    0 PWL(0 0 {tramp} {level})
rin     vin_s    vin 10k
vaz     az_s     0 PWL(0 {vdd} 1.6u {vdd} 1.602u 0)
vsample sample_s 0 PWL(0 0 0.6u 0 0.602u {vdd})

xaz     az       az_s     vddd 0 sg13g2_buf_2
xsample sample   sample_s vddd 0 sg13g2_buf_2

xsampler vin vin_bus sample az vdda 0 sampler

xw_vin_bus vin_bus 0 cparasitic c=15f
xw_vin     vin     0 cparasitic c=10f
xw_sample  sample  0 cparasitic c=15f
xw_az      az      0 cparasitic c=12f

* The 16 units that sample vin, as one MIM of their area, with the top plate
* held at the auto-zero level as the preamp's az switch holds it.
vtop    top      0 0.36
xunits  top      vin_bus cap_cmim w=28u l=28u

.option method=gear reltol=1e-4
.csparam half={0.5*vdd}

.control
save v(az) v(xsampler.on) v(xsampler.on_b)

* ---- opening after az falls ---------------------------------------------------
* The TG is open once both gates are past vdd/2, so the later edge counts.
tran 0.1n 1.8u 0 2n
meas tran t_az      when v(az)=half fall=1
meas tran t_on      when v(xsampler.on)=half fall=1 td=1.5u
meas tran t_on_b    when v(xsampler.on_b)=half rise=1 td=1.5u
let t_open_ns = (max(t_on, t_on_b) - t_az)*1e9
echo "t_open_ns = $&t_open_ns"
.endc

.end
