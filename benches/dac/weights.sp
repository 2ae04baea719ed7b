coeladder weights: top-plate weight of each DAC group about balance
* ============================================================================
* weights.sp  group weights on the top plate, measured about balance
* ============================================================================
* dac_core carries the preamp and the latch on its top plate, as in the
* converter. Each run ties the switch gates in one configuration, closes
* az until 2.5 us so the top plate sits at its balance level, then steps
* the node that feeds the group by +d and back, then by -d and back. The
* weight is the top plate's change over the feeding node's change, taken
* in both signs, each sign less the top plate's drift between the two base
* states (gate leakage, a few uV/us); weights_dnl.py averages the signs and
* works out the checks and the carries. A binary group is fed from vref, the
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
xpreamp  top op on az bias_en vdda 0            preamp
xlatch   op on comp clk az bias_en vdda 0       latch
xw_top   top  0 cparasitic c=15f
xw_op    op   0 cparasitic c=14f
xw_on    on   0 cparasitic c=14f

.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set numdgt=9
save v(top) v(vref) v(vin_bus) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5)
let up     = vector(12)
let down   = vector(12)
let ratio  = vector(6)
let supply = vector(12)
let k = 1
while k <= 11
  alterparam cfg = $&k
  reset
  tran 1n 3.7u 0 2n

* ---- four states: base, +d, base, -d ----------------------------------------
* A measure keeps seven digits, so each state is read against the first
* base state, where C0's 0.14 mV step keeps its precision.
  meas tran top_b1 find v(top) at=2.79u
  let dtop = v(top) - top_b1
  meas tran top_p  find dtop at=3.09u
  meas tran top_b2 find dtop at=3.39u
  meas tran top_m  find dtop at=3.69u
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
  let dfeed = feed - feed_b1
  meas tran feed_p  find dfeed at=3.09u
  meas tran feed_b2 find dfeed at=3.39u
  meas tran feed_m  find dfeed at=3.69u
  let drift   = top_b2 / 2
  let up[k]   = (top_p - drift) / feed_p
  let down[k] = (top_b2 - top_m + drift) / (feed_b2 - feed_m)

* ---- tap ratios, ladder on -------------------------------------------------
  meas tran vref_b1 find v(vref) at=2.79u
  let supply[k] = vref_b1
  if k >= 7
    let tap = k - 6
    let ratio[tap] = feed_b1 / vref_b1
  end
  destroy all
  let k = k + 1
end

* ---- weights in both signs, for weights_dnl.py ------------------------------
let up_b7 = up[1]
let down_b7 = down[1]
let up_b6 = up[2]
let down_b6 = down[2]
let up_b5 = up[3]
let down_b5 = down[3]
let up_b4 = up[4]
let down_b4 = down[4]
let up_term = up[5]
let down_term = down[5]
let up_sample = up[6]
let down_sample = down[6]
let up_b3 = up[7]
let down_b3 = down[7]
let up_b2 = up[8]
let down_b2 = down[8]
let up_b1 = up[9]
let down_b1 = down[9]
let up_b0 = up[10]
let down_b0 = down[10]
let up_half = up[11]
let down_half = down[11]
let ratio_n1 = ratio[1]
let ratio_n2 = ratio[2]
let ratio_n3 = ratio[3]
let ratio_n4 = ratio[4]
let ratio_n5 = ratio[5]
let vref_ladder_off = supply[1]
let vref_ladder_on = supply[7]
print up_b7 down_b7 up_b6 down_b6 up_b5 down_b5 up_b4 down_b4
print up_term down_term up_sample down_sample up_b3 down_b3 up_b2 down_b2
print up_b1 down_b1 up_b0 down_b0 up_half down_half
print ratio_n1 ratio_n2 ratio_n3 ratio_n4 ratio_n5
print vref_ladder_off vref_ladder_on
.endc

.end
