ladder tap settling on dac_core
* ============================================================================
* ladder.sp  ladder tap settling through one conversion
* ============================================================================

.include cells/dac_drive.spice
.include cells/dac_core.spice

.option method=gear reltol=1e-4

* ---- supplies and reference ------------------------------------------------------
.include benches/common/supplies.spice

* ---- input and top-plate load ------------------------------------------------------
* vin sits at code 139, so the top plate stays near its start in every trial.
vin   vin_src 0  PWL(0 0 {tramp} 0.5449)
rin   vin_src vin_bus 10k
xcpre top 0 cparasitic c=20f
vaz   az_level 0 PWL(0 0 {tramp} 0.36)
rhold az_level top 100G

* ---- sequence ----------------------------------------------------------------------
* One conversion of code 139 (1000 1011). Keeping b3 loads n1 through the later
* trials, the heaviest case, and dropping b2 adds the unload edge at cycle 12.
.param tr=0.1n
vsample s_src 0 pwl(0 0 {tramp} {vdd} 6u {vdd} {6u+tr} 0)
vlad    l_src 0 pwl(0 0 4u 0 {4u+tr} {vdd} 6u {vdd} {6u+tr} 0 9u 0 {9u+tr} {vdd} 14u {vdd} {14u+tr} 0)
vdp3    p3_src 0 pwl(0 0 6u 0 {6u+tr} {vdd})
vdp2    p2_src 0 pwl(0 0 7u 0 {7u+tr} {vdd} 8u {vdd} {8u+tr} 0)
vdp1    p1_src 0 pwl(0 0 8u 0 {8u+tr} {vdd} 9u {vdd} {9u+tr} 0)
vdp0    p0_src 0 pwl(0 0 9u 0 {9u+tr} {vdd} 10u {vdd} {10u+tr} 0)
vdl3    l3_src 0 pwl(0 0 10u 0 {10u+tr} {vdd})
vdl2    l2_src 0 pwl(0 0 11u 0 {11u+tr} {vdd} 12u {vdd} {12u+tr} 0)
vdl1    l1_src 0 pwl(0 0 12u 0 {12u+tr} {vdd})
vdl0    l0_src 0 pwl(0 0 13u 0 {13u+tr} {vdd})

xbs  sample    s_src  vddd 0 sg13g2_buf_1
xbl  ladder_en l_src  vddd 0 sg13g2_buf_1
xbp3 dp3       p3_src vddd 0 sg13g2_buf_1
xbp2 dp2       p2_src vddd 0 sg13g2_buf_1
xbp1 dp1       p1_src vddd 0 sg13g2_buf_1
xbp0 dp0       p0_src vddd 0 sg13g2_buf_1
xbl3 dl3       l3_src vddd 0 sg13g2_buf_1
xbl2 dl2       l2_src vddd 0 sg13g2_buf_1
xbl1 dl1       l1_src vddd 0 sg13g2_buf_1
xbl0 dl0       l0_src vddd 0 sg13g2_buf_1

* ---- device under test ---------------------------------------------------------------
xdrive sample ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+       b7_vin_on b7_vin_off b7_ref_off b7_gnd_on b6_vin_on b6_vin_off b6_ref_off b6_gnd_on
+       b5_vin_on b5_vin_off b5_ref_off b5_gnd_on b4_vin_on b4_vin_off b4_ref_off b4_gnd_on
+       term_vin_on term_vin_off term_gnd_on b3_tap_on b3_gnd_on b2_tap_on b2_gnd_on
+       b1_tap_on b1_gnd_on b0_tap_on b0_gnd_on half_tap_on half_gnd_on ladder_gate
+       vdda 0 dac_drive
xdut   top vin_bus vref
+       b7_vin_on b7_vin_off b7_ref_off b7_gnd_on b6_vin_on b6_vin_off b6_ref_off b6_gnd_on
+       b5_vin_on b5_vin_off b5_ref_off b5_gnd_on b4_vin_on b4_vin_off b4_ref_off b4_gnd_on
+       term_vin_on term_vin_off term_gnd_on b3_tap_on b3_gnd_on b2_tap_on b2_gnd_on
+       b1_tap_on b1_gnd_on b0_tap_on b0_gnd_on half_tap_on half_gnd_on ladder_gate
+       vdda 0 dac_core

.save v(vref) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5)

* ---- analysis ------------------------------------------------------------------------
.control
tran 0.2n 14.5u 0 1n
linearize
let t  = time
let dt = t[1] - t[0]
let e1 = v(xdut.n1)
let e2 = v(xdut.n2)
let e3 = v(xdut.n3)
let e4 = v(xdut.n4)
let e5 = v(xdut.n5)

* ---- tap ratios --------------------------------------------------------------------
* taken at 9.99 us: ladder on and settled, no unit on a tap. Each tap is held
* to its own R-2R value within 1 %.
let iref = floor((9.99u - t[0]) / dt + 0.5)
let vr = v(vref)[iref]
let s1 = e1[iref]
let s2 = e2[iref]
let s3 = e3[iref]
let s4 = e4[iref]
let s5 = e5[iref]
let r1 = s1 / vr
let r2 = s2 / vr
let r3 = s3 / vr
let r4 = s4 / vr
let r5 = s5 / vr
echo "ratio_n1 = $&r1"
echo "ratio_n2 = $&r2"
echo "ratio_n3 = $&r3"
echo "ratio_n4 = $&r4"
echo "ratio_n5 = $&r5"
compose ratios values $&r1 $&r2 $&r3 $&r4 $&r5
compose ideal  values 0.5 0.25 0.125 0.0625 0.03125
let ratio_error_pct = 100 * vecmax(abs(ratios / ideal - 1))
echo "ratio_error_pct = $&ratio_error_pct"

* ---- settling after each edge ------------------------------------------------------
* The taps return to the values above after every edge, since the units draw
* no steady current. The figure is the last time any tap is more than 1 mV
* from them, so a tap that drifts or never settles reads close to the whole
* window. Each edge must first move its own tap (the enables n1, each load
* the tap it joins) by a tenth of its value, so an edge whose switch never
* closes reads 9999, as does a tap off its ratio.
compose edges values 4u 9u 10u 11u 12u 13u
compose moved values 1 1 1 2 3 4
let d1 = abs(e1 - s1)
let d2 = abs(e2 - s2)
let d3 = abs(e3 - s3)
let d4 = abs(e4 - s4)
let d5 = abs(e5 - s5)
let m12 = (d1 + d2 + abs(d1 - d2)) / 2
let m34 = (d3 + d4 + abs(d3 - d4)) / 2
let m14 = (m12 + m34 + abs(m12 - m34)) / 2
let err = (m14 + d5 + abs(m14 - d5)) / 2
let worst = 0
if ratio_error_pct gt 1
  let worst = 9999
end
let k = 0
while k < length(edges)
  let t0   = edges[k]
  let tend = t0 + 990n
  let window = (t ge t0) * (t le tend)
  let late = (err gt 1m) * window * (t - t0)
  let settled = vecmax(late) * 1e9
  let tap = moved[k]
  let swing = vecmax(d1 * window) / s1
  if tap = 2
    let swing = vecmax(d2 * window) / s2
  end
  if tap = 3
    let swing = vecmax(d3 * window) / s3
  end
  if tap = 4
    let swing = vecmax(d4 * window) / s4
  end
  if swing lt 0.1
    let settled = 9999
  end
  echo edge at $&t0 s moves n$&tap by $&swing of its value, settles in $&settled ns
  if settled > worst
    let worst = settled
  end
  let k = k + 1
end
echo "settle_ns = $&worst"
.endc

.end
