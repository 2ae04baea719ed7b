coeladder latch: decision on 1 mV at the latch input, latch alone
* ============================================================================
* latch.sp  strobe to comp for a 1 mV input of each sign
* ============================================================================

.include cells/latch.spice

.param step=1m cm_low=0.30 cm_high=0.43

* ---- supplies ----------------------------------------------------------------
vdda vdda 0 PWL(0 0 0.5u {vdd})
vddd vddd 0 PWL(0 0 0.5u {vdd})

* ---- clock and controls -----------------------------------------------------
* The latch evaluates while clk is low.
vclk     clk_s     0 PULSE({vdd} 0 1.5u 2n 2n 498n 1u)
vbias_en bias_en_s 0 PWL(0 0 1u 0 1.002u {vdd})

* ---- input, preamp output resistance and wire -------------------------------
* One latch sits at each end of the auto-zero level's range. The input is
* -1 mV at the first strobe (1.5 us), +1 mV at the second and -1 mV at the
* third, so comp must rise after the second, fall after the third, and
* stand until the next strobe.
vdiff diff 0 PWL(0 {-step} 2.01u {-step} 2.012u {step} 3.01u {step} 3.012u {-step})
bp_low  ip_s_low  0 V={cm_low}  + 0.5*v(diff)
bn_low  in_s_low  0 V={cm_low}  - 0.5*v(diff)
bp_high ip_s_high 0 V={cm_high} + 0.5*v(diff)
bn_high in_s_high 0 V={cm_high} - 0.5*v(diff)

* Each input carries the converter's load on the preamp's on output, the
* larger side: 21.2 fF of the preamp's extracted wiring and 14 fF of route
* to the latch (xw_on in coeladder_analog), 35.2 fF in all.
.param cload=35.2f
rp_low  ip_s_low  ip_low  180k
rn_low  in_s_low  in_low  180k
rp_high ip_s_high ip_high 180k
rn_high in_s_high in_high 180k
cp_low  ip_low  0 {cload}
cn_low  in_low  0 {cload}
cp_high ip_high 0 {cload}
cn_high in_high 0 {cload}

* ---- latches, each with its own clock buffer and comp load -------------------
xclk_low   clk_low     clk_s     vddd 0 sg13g2_buf_2
xclk_high  clk_high    clk_s     vddd 0 sg13g2_buf_2
xbias_en   bias_en     bias_en_s vddd 0 sg13g2_buf_1
xaz        az          0         vddd 0 sg13g2_buf_1

xlow  ip_low  in_low  comp_low  clk_low  az bias_en vdda 0 latch
xhigh ip_high in_high comp_high clk_high az bias_en vdda 0 latch

xrx_low  rx_low  comp_low  vddd 0 sg13g2_buf_1
xrx_high rx_high comp_high vddd 0 sg13g2_buf_1
cw_low   comp_low  0 10f
cw_high  comp_high 0 10f

.option method=gear reltol=1e-4
.save v(clk_low) v(clk_high) v(comp_low) v(comp_high)
.tran 0.2n 4.5u 0 2n

* ---- decisions ----------------------------------------------------------------
.meas tran first_low   find v(comp_low)  at=2.45u
.meas tran plus_low    find v(comp_low)  at=3.45u
.meas tran minus_low   find v(comp_low)  at=4.45u
.meas tran first_high  find v(comp_high) at=2.45u
.meas tran plus_high   find v(comp_high) at=3.45u
.meas tran minus_high  find v(comp_high) at=4.45u

.meas tran t_plus_low   trig v(clk_low)  val='0.5*vdd' fall=2 targ v(comp_low)  val='0.5*vdd' rise=1 td=2.4u
.meas tran t_minus_low  trig v(clk_low)  val='0.5*vdd' fall=3 targ v(comp_low)  val='0.5*vdd' fall=1 td=3.4u
.meas tran t_plus_high  trig v(clk_high) val='0.5*vdd' fall=2 targ v(comp_high) val='0.5*vdd' rise=1 td=2.4u
.meas tran t_minus_high trig v(clk_high) val='0.5*vdd' fall=3 targ v(comp_high) val='0.5*vdd' fall=1 td=3.4u

* A wrong decision, one that does not stand until the next strobe, or a
* comp that moves ahead of its strobe reads as the whole 500 ns evaluation
* phase. The targets are searched from 100 ns before the strobe, so a comp
* that moves early gives a negative delay.
.meas tran right_low  param='(first_low < 0.5*vdd && plus_low > 0.5*vdd && minus_low < 0.5*vdd && t_plus_low > 0 && t_minus_low > 0) ? 1 : 0'
.meas tran right_high param='(first_high < 0.5*vdd && plus_high > 0.5*vdd && minus_high < 0.5*vdd && t_plus_high > 0 && t_minus_high > 0) ? 1 : 0'
.meas tran t_ns param='(right_low*right_high > 0.5) ? 1e9*max(max(t_plus_low, t_minus_low), max(t_plus_high, t_minus_high)) : 500'

.end
