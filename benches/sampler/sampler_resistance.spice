* ============================================================================
* sampler_resistance.spice  TG resistance against the input level
* ============================================================================
* The sampler alone on a steady supply, both controls high. vin_bus is forced
* 2 mV above vin by the meter source, so the current through it gives the TG
* resistance at each input level.

.param dv=2m
.csparam dvolt={dv}

vsup_r     vdd_r    0        {vdd}
xsample_r  sample_r vdd_r    vdd_r 0 sg13g2_buf_2
xaz_r      az_r     vdd_r    vdd_r 0 sg13g2_buf_2
vlevel_r   vin_r    0        0
vmeter_r   bus_r    vin_r    {dv}
xsampler_r vin_r bus_r sample_r az_r vdd_r 0 sampler

.control
save i(vmeter_r) v(vin_r)
dc vlevel_r 0 1.0 0.01
* index 50 is 0.5 V
let vin_dc = v(vin_r)
let r_kohm = dvolt / abs(i(vmeter_r)) / 1k
let r_mid_kohm = r_kohm[50]
let r_worst_kohm = vecmax(r_kohm)
let at_worst = vecmax((r_kohm ge r_worst_kohm) * vin_dc)
echo "r_mid_kohm = $&r_mid_kohm"
echo "r_worst_kohm = $&r_worst_kohm"
echo "r_worst_at_v = $&at_worst"
.endc
