coeladder offset: comparator trip point after one auto-zero
* ============================================================================
* offset.sp  converter-referred offset after auto-zero
* ============================================================================
* dac_core, preamp and latch as in the converter, with every switch gate
* tied in the sample state: the sixteen sampling units on the vin bus, the
* ladder units on ground and C0 on n5, which the ladder, held off, leaves
* at ground. The drive logic and the sampler stay out, since nothing
* switches. vin drives the vin bus through
* 10 kohm, so after az opens at 3.5 us the ideal trip is the level held
* during auto-zero. A ten-step binary search then moves the input by
* 8 mV, 4 mV and so on, one step for each strobe, and the trip is known
* to 16 uV after 2 us. inject adds a known input offset after az opens,
* for the bench's own test, and is 0 in every sign-off run.

.include cells/dac_core.spice
.include cells/preamp.spice
.include cells/latch.spice

.param hold=0.5 span=8m start=3.75u period=200n
.param inject=0
.param lsb={2*span/1024}

* ---- supplies and references ---------------------------------------------
.include benches/common/supplies.spice

* ---- search --------------------------------------------------------------
* The latch strobes on each clk fall; the search takes comp on the next
* rise and sets the next trial, which has 100 ns to settle.
vclk      clk_s       0 PULSE(0 {vdd} {start-period/2} 2n 2n {period/2-2n} {period})
xclk      clk         clk_s       vddd 0 sg13g2_buf_2
xrx       comp_rx     comp        vddd 0 sg13g2_buf_1

ain    [clk comp_rx] [clk_d comp_d] to_logic
asrch  [clk_d comp_d] [w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] search
aword  [w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] [a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] to_analog
.model to_logic  adc_bridge  in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-11 fall_delay=1e-11
.model search    d_cosim     simulation="ivlng" sim_args=["$ROOT/build/sim/offset_search.vvp"] delay=1e-11
.model to_analog dac_bridge  out_low=0 out_high=1 t_rise=1e-9 t_fall=1e-9

bsearch trial 0 V = {hold-span} + {lsb}*(512*v(a9) + 256*v(a8) + 128*v(a7) + 64*v(a6) + 32*v(a5)
+                                       + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0))
vin vin_s 0 PWL(0 0 {tramp} {hold} 3.6u {hold})
bin vin_t 0 V = v(vin_s) + (time > 3.6u ? v(trial) - hold + {inject} : 0)
rin vin_t vin_bus 10k

* ---- phases --------------------------------------------------------------
vbias_en  bias_en_s   0 PWL(0 0 1u 0 1.002u {vdd})
vaz       az_s        0 PWL(0 {vdd} 3.5u {vdd} 3.502u 0)
xbias_en  bias_en     bias_en_s   vddd 0 sg13g2_buf_1
xaz       az          az_s        vddd 0 sg13g2_buf_2

* ---- comparator path, switch gates in the sample state -------------------
xdac     top vin_bus vref
+        vdda 0 vdda 0  vdda 0 vdda 0  vdda 0 vdda 0  vdda 0 vdda 0
+        vdda 0 0
+        0 vdda  0 vdda  0 vdda  0 vdda
+        vdda 0  vdda
+        vdda 0  dac_core
xpreamp  top op on az bias_en vdda 0                                          preamp
xlatch   op on comp clk az bias_en vdda 0                                     latch
xw_top   top  0 cparasitic c=15f
xw_op    op   0 cparasitic c=14f
xw_on    on   0 cparasitic c=14f

.option method=gear reltol=1e-4
.save v(trial) v(comp)
.tran 1n {start+10*period+50n} 0 5n

* ---- trip ----------------------------------------------------------------
* After the tenth decision the trip lies within the last trial's step. A
* search that never kept or never dropped a bit ran into the end of its
* range, and the figure reads 99 mV with the sign of that end.
.meas tran final find v(trial) at={start+10*period+40n}
.meas tran vos_mv param='abs(final - hold + span) < 0.5*lsb ? -99 : (abs(final - hold - span + lsb) < 0.5*lsb ? 99 : 1e3*(final + 0.5*lsb - hold))'

.end
