coeladder weights: top-plate weight of each DAC group about balance
* ============================================================================
* weights.sp  group weights on the top plate, measured about balance
* ============================================================================
* dac_core carries the preamp and the latch on its top plate, as in the
* converter. Each run ties the switch gates in one configuration, closes
* az until 2.5 us so the top plate sits at its balance level, then steps
* the node that feeds the group by +d and back, then by -d and back. The
* weight is the top plate's change over the feeding node's change, taken
* in both signs and averaged, each sign less the top plate's drift between
* the two base states (gate leakage, a few uV/us). A binary group is fed from vref, the
* termination and the sixteen sampling units from the vin bus, a ladder
* unit and C0 from their taps with the ladder on.
*
*   cfg  1 to 4  b7, b6, b5, b4 on vref        vref steps 10 mV
*   cfg  5       termination on the vin bus    vin steps 10 mV
*   cfg  6       all sixteen sampling units    vin steps 10 mV
*   cfg  7 to 10 b3 to b0 on taps n1 to n4     vref steps 100 mV
*   cfg 11       C0 on n5                      vref steps 100 mV

.include cells/dac_core.spice
.include cells/preamp.spice
.include cells/latch.spice

.param cfg=1 tramp=0.5u
.param dref={cfg <= 4 ? 10m : (cfg >= 7 ? 100m : 0)}
.param din={cfg == 5 || cfg == 6 ? 10m : 0}
.param t1=2.8u t2=3.1u t3=3.4u tend=3.7u

* ---- supplies and stepped sources ----------------------------------------
vdda    vdda   0  PWL(0 0 {tramp} {vdd})
vddd    vddd   0  PWL(0 0 {tramp} {vdd})
vref    vref_s 0  PWL(0 0 {tramp} {vref} {t1} {vref} {t1+1n} {vref+dref} {t2} {vref+dref} {t2+1n} {vref}
+                     {t3} {vref} {t3+1n} {vref-dref})
rref    vref_s vref 100
vin     vin_s  0  PWL(0 0 {tramp} 0.5 {t1} 0.5 {t1+1n} {0.5+din} {t2} {0.5+din} {t2+1n} 0.5
+                     {t3} 0.5 {t3+1n} {0.5-din})
rin     vin_s  vin_bus 10k

* ---- phases --------------------------------------------------------------
* clk stays high, so the latch stays in reset and kicks nothing back.
vbias_en  bias_en_s 0 PWL(0 0 0.6u 0 0.602u {vdd})
vaz       az_s      0 PWL(0 {vdd} 2.5u {vdd} 2.502u 0)
xbias_en  bias_en   bias_en_s vddd 0 sg13g2_buf_1
xaz       az        az_s      vddd 0 sg13g2_buf_2
xclk      clk       vddd      vddd 0 sg13g2_buf_2

* ---- switch gates of the configuration -----------------------------------
.subckt tie out vddd level=0
vlevel in 0 {level}
xbuffer out in vddd 0 sg13g2_buf_1
.ends tie

xt_b7_vin_on     b7_vin_on     vddd tie level={cfg == 6 ? vdd : 0}
xt_b7_vin_off    b7_vin_off    vddd tie level={cfg == 6 ? 0 : vdd}
xt_b7_ref_off    b7_ref_off    vddd tie level={cfg == 1 ? 0 : vdd}
xt_b7_gnd_on     b7_gnd_on     vddd tie level={cfg == 1 || cfg == 6 ? 0 : vdd}

xt_b6_vin_on     b6_vin_on     vddd tie level={cfg == 6 ? vdd : 0}
xt_b6_vin_off    b6_vin_off    vddd tie level={cfg == 6 ? 0 : vdd}
xt_b6_ref_off    b6_ref_off    vddd tie level={cfg == 2 ? 0 : vdd}
xt_b6_gnd_on     b6_gnd_on     vddd tie level={cfg == 2 || cfg == 6 ? 0 : vdd}

xt_b5_vin_on     b5_vin_on     vddd tie level={cfg == 6 ? vdd : 0}
xt_b5_vin_off    b5_vin_off    vddd tie level={cfg == 6 ? 0 : vdd}
xt_b5_ref_off    b5_ref_off    vddd tie level={cfg == 3 ? 0 : vdd}
xt_b5_gnd_on     b5_gnd_on     vddd tie level={cfg == 3 || cfg == 6 ? 0 : vdd}

xt_b4_vin_on     b4_vin_on     vddd tie level={cfg == 6 ? vdd : 0}
xt_b4_vin_off    b4_vin_off    vddd tie level={cfg == 6 ? 0 : vdd}
xt_b4_ref_off    b4_ref_off    vddd tie level={cfg == 4 ? 0 : vdd}
xt_b4_gnd_on     b4_gnd_on     vddd tie level={cfg == 4 || cfg == 6 ? 0 : vdd}

xt_term_vin_on   term_vin_on   vddd tie level={cfg == 5 || cfg == 6 ? vdd : 0}
xt_term_vin_off  term_vin_off  vddd tie level={cfg == 5 || cfg == 6 ? 0 : vdd}
xt_term_gnd_on   term_gnd_on   vddd tie level={cfg == 5 || cfg == 6 ? 0 : vdd}

xt_b3_tap_on     b3_tap_on     vddd tie level={cfg == 7 ? vdd : 0}
xt_b3_gnd_on     b3_gnd_on     vddd tie level={cfg == 7 ? 0 : vdd}
xt_b2_tap_on     b2_tap_on     vddd tie level={cfg == 8 ? vdd : 0}
xt_b2_gnd_on     b2_gnd_on     vddd tie level={cfg == 8 ? 0 : vdd}
xt_b1_tap_on     b1_tap_on     vddd tie level={cfg == 9 ? vdd : 0}
xt_b1_gnd_on     b1_gnd_on     vddd tie level={cfg == 9 ? 0 : vdd}
xt_b0_tap_on     b0_tap_on     vddd tie level={cfg == 10 ? vdd : 0}
xt_b0_gnd_on     b0_gnd_on     vddd tie level={cfg == 10 ? 0 : vdd}

xt_half_tap_on   half_tap_on   vddd tie level={cfg == 11 ? vdd : 0}
xt_half_gnd_on   half_gnd_on   vddd tie level={cfg == 11 ? 0 : vdd}
xt_ladder_gate   ladder_gate   vddd tie level={cfg >= 7 ? 0 : vdd}

* ---- comparator path -----------------------------------------------------
xdut     top vin_bus vref
+        b7_vin_on b7_vin_off b7_ref_off b7_gnd_on b6_vin_on b6_vin_off b6_ref_off b6_gnd_on
+        b5_vin_on b5_vin_off b5_ref_off b5_gnd_on b4_vin_on b4_vin_off b4_ref_off b4_gnd_on
+        term_vin_on term_vin_off term_gnd_on b3_tap_on b3_gnd_on b2_tap_on b2_gnd_on
+        b1_tap_on b1_gnd_on b0_tap_on b0_gnd_on half_tap_on half_gnd_on ladder_gate
+        vdda 0   dac_core
xpreamp  top top op on az bias_en vdda 0        preamp
xlatch   op on comp clk az bias_en vdda 0       latch
xw_top   top  0 cparasitic c=15f
xw_op    op   0 cparasitic c=4f
xw_on    on   0 cparasitic c=4f

.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
save v(top) v(vref) v(vin_bus) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5)
let up     = vector(12)
let down   = vector(12)
let ratio  = vector(6)
let k = 1
while k <= 11
  alterparam cfg = $&k
  reset
  tran 1n 3.7u 0 2n

* ---- four states: base, +d, base, -d ----------------------------------------
  meas tran top_b1 find v(top) at=2.79u
  meas tran top_p  find v(top) at=3.09u
  meas tran top_b2 find v(top) at=3.39u
  meas tran top_m  find v(top) at=3.69u
  if k <= 4
    let feed = v(vref)
  end
  if k = 5 | k = 6
    let feed = v(vin_bus)
  end
  if k = 7
    let feed = v(xdut.n1)
  end
  if k = 8
    let feed = v(xdut.n2)
  end
  if k = 9
    let feed = v(xdut.n3)
  end
  if k = 10
    let feed = v(xdut.n4)
  end
  if k = 11
    let feed = v(xdut.n5)
  end
  meas tran feed_b1 find feed at=2.79u
  meas tran feed_p  find feed at=3.09u
  meas tran feed_b2 find feed at=3.39u
  meas tran feed_m  find feed at=3.69u
  let drift   = (top_b2 - top_b1) / 2
  let up[k]   = (top_p - top_b1 - drift) / (feed_p - feed_b1)
  let down[k] = (top_b2 - top_m + drift) / (feed_b2 - feed_m)

* ---- tap ratios, ladder on -------------------------------------------------
  if k = 7
    meas tran vref_b1 find v(vref) at=2.79u
    let ratio[1] = feed_b1 / vref_b1
  end
  if k = 8
    meas tran vref_b1 find v(vref) at=2.79u
    let ratio[2] = feed_b1 / vref_b1
  end
  if k = 9
    meas tran vref_b1 find v(vref) at=2.79u
    let ratio[3] = feed_b1 / vref_b1
  end
  if k = 10
    meas tran vref_b1 find v(vref) at=2.79u
    let ratio[4] = feed_b1 / vref_b1
  end
  if k = 11
    meas tran vref_b1 find v(vref) at=2.79u
    let ratio[5] = feed_b1 / vref_b1
  end
  destroy all
  let k = k + 1
end

* ---- weights ---------------------------------------------------------------
let w = (up + down) / 2
let sign_err = abs(up[1,11] - down[1,11]) / w[1,11]
let w_b7 = w[1]
let w_b6 = w[2]
let w_b5 = w[3]
let w_b4 = w[4]
let w_term = w[5]
let w_sample = w[6]
let w_b3 = w[7]
let w_b2 = w[8]
let w_b1 = w[9]
let w_b0 = w[10]
let w_half = w[11]
echo "w_b7 = $&w_b7"
echo "w_b6 = $&w_b6"
echo "w_b5 = $&w_b5"
echo "w_b4 = $&w_b4"
echo "w_term = $&w_term"
echo "w_sample = $&w_sample"
echo "w_b3 = $&w_b3"
echo "w_b2 = $&w_b2"
echo "w_b1 = $&w_b1"
echo "w_b0 = $&w_b0"
echo "w_half = $&w_half"
let r1 = ratio[1]
let r2 = ratio[2]
let r3 = ratio[3]
let r4 = ratio[4]
let r5 = ratio[5]
echo "ratio_n1 = $&r1"
echo "ratio_n2 = $&r2"
echo "ratio_n3 = $&r3"
echo "ratio_n4 = $&r4"
echo "ratio_n5 = $&r5"

* ---- checks ------------------------------------------------------------------
let sign_mismatch_pct = 100 * vecmax(sign_err)
let sum_mismatch_pct = 100 * abs(w_sample - w_b7 - w_b6 - w_b5 - w_b4 - w_term) / w_sample
echo "sign_mismatch_pct = $&sign_mismatch_pct"
echo "sum_mismatch_pct = $&sum_mismatch_pct"

* ---- carry DNL -----------------------------------------------------------------
* Each code bit's step against vref; the step where bit b carries is its own
* weight less every lower one, against the mean step over the 255 codes.
let bitw = vector(8)
let bitw[0] = w_b0 * r4
let bitw[1] = w_b1 * r3
let bitw[2] = w_b2 * r2
let bitw[3] = w_b3 * r1
let bitw[4] = w_b4
let bitw[5] = w_b5
let bitw[6] = w_b6
let bitw[7] = w_b7
let lsb = mean(bitw) * 8 / 255
let worst = 0
let b = 1
while b <= 7
  let lower = mean(bitw[0,b-1]) * b
  let dnl_b = (bitw[b] - lower) / lsb - 1
  echo "dnl_carry_b$&b = $&dnl_b"
  if abs(dnl_b) > worst
    let worst = abs(dnl_b)
  end
  let b = b + 1
end
echo "dnl_lsb = $&worst"
.endc

.end
