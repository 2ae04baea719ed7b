coeladder powerdown: analog and reference current with en low
* ============================================================================
* powerdown.sp  powered-down current, clock stopped and clock running
* ============================================================================
* en falls in cycle 9 (bias and ladder on) twice: first the clock stops in
* that cycle, then the clock keeps running. Each time the mean current is
* taken over the last 10 us of 20 us with en low.

.include cells/coeladder_analog.spice

* ---- supplies and references ---------------------------------------------
.include benches/common/supplies.spice

* ---- sequencer, converter and output word -------------------------------
.include benches/converter/converter.spice

vin vin_s 0 PWL(0 0 {tramp} {0.5*vref})
rin vin_s vin 10k

* ---- clock, stopped from 14.5 us to 35 us --------------------------------
vclk   clk_free 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
vgate  clk_gate 0 PWL(0 1 14.7u 1 14.71u 0 34.7u 0 34.71u 1)
bclk   clk_s    0 V = v(clk_free)*v(clk_gate)

* ---- enable --------------------------------------------------------------
ven en_s 0 PWL(0 0 2.3u 0 2.302u {vdd} 14.3u {vdd} 14.302u 0
+              35.3u 0 35.302u {vdd} 47.3u {vdd} 47.302u 0)

.option method=gear reltol=1e-4
.save i(vdda) i(vref)
.tran 5n 67.5u 0 50n

* ---- clock stopped -------------------------------------------------------
.meas tran idd_stopped  avg i(vdda) from=24.3u to=34.3u
.meas tran iref_stopped avg i(vref) from=24.3u to=34.3u

* ---- clock running -------------------------------------------------------
.meas tran idd_running  avg i(vdda) from=57.3u to=67.3u
.meas tran iref_running avg i(vref) from=57.3u to=67.3u

.meas tran idd_na param='1e9*max(abs(idd_stopped)+abs(iref_stopped), abs(idd_running)+abs(iref_running))'

.end
