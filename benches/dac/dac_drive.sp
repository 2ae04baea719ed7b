coeladder dac_drive: break-before-make gaps of every bottom-plate leg
* ============================================================================
* dac_drive.sp  break-before-make gaps on dac_core
* ============================================================================

.include cells/dac_drive.spice
.include cells/dac_core.spice

.option method=gear reltol=1e-4

* ---- supplies and reference ---------------------------------------------------
.include benches/common/supplies.spice

* ---- input and top plate ------------------------------------------------------
vin   vin_src 0  PWL(0 0 {tramp} 0.5)
rin   vin_src vin_bus 10k
xcpre top 0 cparasitic c=20f
vaz   az_level 0 PWL(0 0 {tramp} 0.36)
rhold az_level top 100G

* ---- sequence -----------------------------------------------------------------
* One edge every 100 ns from 0.8 us, in the sequencer's order:
*   e1  sample rises                   e7  dl3 off, dl2 on
*   e2  sample falls, dp3 on (b7)      e8  dl2 off, dl1 on
*   e3  dp3 off, dp2 on                e9  dl1 off, dl0 on
*   e4  dp2 off, dp1 on                e10 dl0 off, dp3 on (mid-scale park)
*   e5  dp1 off, dp0 on                e11 sample rises, dp3 off
*   e6  dp0 off, dl3 on                e12 sample falls, dp3 on
* Every change of one edge comes from its own source through its own buffer.
.param tr=0.1n
vsample s_src  0 pwl(0 0 0.8u 0 {0.8u+tr} {vdd} 0.9u {vdd} {0.9u+tr} 0
+                    1.8u 0 {1.8u+tr} {vdd} 1.9u {vdd} {1.9u+tr} 0)
vlad    l_src  0 pwl(0 0 0.85u 0 {0.85u+tr} {vdd} 0.9u {vdd} {0.9u+tr} 0
+                    1.2u 0 {1.2u+tr} {vdd} 1.7u {vdd} {1.7u+tr} 0
+                    1.85u 0 {1.85u+tr} {vdd} 1.9u {vdd} {1.9u+tr} 0)
vdp3    p3_src 0 pwl(0 0 0.9u 0 {0.9u+tr} {vdd} 1.0u {vdd} {1.0u+tr} 0
+                    1.7u 0 {1.7u+tr} {vdd} 1.8u {vdd} {1.8u+tr} 0 1.9u 0 {1.9u+tr} {vdd})
vdp2    p2_src 0 pwl(0 0 1.0u 0 {1.0u+tr} {vdd} 1.1u {vdd} {1.1u+tr} 0)
vdp1    p1_src 0 pwl(0 0 1.1u 0 {1.1u+tr} {vdd} 1.2u {vdd} {1.2u+tr} 0)
vdp0    p0_src 0 pwl(0 0 1.2u 0 {1.2u+tr} {vdd} 1.3u {vdd} {1.3u+tr} 0)
vdl3    l3_src 0 pwl(0 0 1.3u 0 {1.3u+tr} {vdd} 1.4u {vdd} {1.4u+tr} 0)
vdl2    l2_src 0 pwl(0 0 1.4u 0 {1.4u+tr} {vdd} 1.5u {vdd} {1.5u+tr} 0)
vdl1    l1_src 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd} 1.6u {vdd} {1.6u+tr} 0)
vdl0    l0_src 0 pwl(0 0 1.6u 0 {1.6u+tr} {vdd} 1.7u {vdd} {1.7u+tr} 0)

xbs  sample    s_src  vddd 0 sg13g2_buf_2
xbl  ladder_en l_src  vddd 0 sg13g2_buf_1
xbp3 dp3       p3_src vddd 0 sg13g2_buf_1
xbp2 dp2       p2_src vddd 0 sg13g2_buf_1
xbp1 dp1       p1_src vddd 0 sg13g2_buf_1
xbp0 dp0       p0_src vddd 0 sg13g2_buf_1
xbl3 dl3       l3_src vddd 0 sg13g2_buf_1
xbl2 dl2       l2_src vddd 0 sg13g2_buf_1
xbl1 dl1       l1_src vddd 0 sg13g2_buf_1
xbl0 dl0       l0_src vddd 0 sg13g2_buf_1

* ---- control wire loads, as in coeladder_analog -----------------------------------
xw_sample    sample    0 cparasitic c=15f
xw_ladder_en ladder_en 0 cparasitic c=8f
xw_dp3       dp3       0 cparasitic c=6f
xw_dp2       dp2       0 cparasitic c=6f
xw_dp1       dp1       0 cparasitic c=6f
xw_dp0       dp0       0 cparasitic c=6f
xw_dl3       dl3       0 cparasitic c=6f
xw_dl2       dl2       0 cparasitic c=6f
xw_dl1       dl1       0 cparasitic c=6f
xw_dl0       dl0       0 cparasitic c=6f

* ---- device under test and its load ----------------------------------------------
xdrive sample ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+       b7_vin_on b7_vin_off b7_ref_off b7_gnd_on b6_vin_on b6_vin_off b6_ref_off b6_gnd_on
+       b5_vin_on b5_vin_off b5_ref_off b5_gnd_on b4_vin_on b4_vin_off b4_ref_off b4_gnd_on
+       term_vin_on term_vin_off term_gnd_on b3_tap_on b3_gnd_on b2_tap_on b2_gnd_on
+       b1_tap_on b1_gnd_on b0_tap_on b0_gnd_on half_tap_on half_gnd_on ladder_gate
+       vdda 0 dac_drive
xcore  top vin_bus vref
+       b7_vin_on b7_vin_off b7_ref_off b7_gnd_on b6_vin_on b6_vin_off b6_ref_off b6_gnd_on
+       b5_vin_on b5_vin_off b5_ref_off b5_gnd_on b4_vin_on b4_vin_off b4_ref_off b4_gnd_on
+       term_vin_on term_vin_off term_gnd_on b3_tap_on b3_gnd_on b2_tap_on b2_gnd_on
+       b1_tap_on b1_gnd_on b0_tap_on b0_gnd_on half_tap_on half_gnd_on ladder_gate
+       vdda 0 dac_core

* ---- gate line wire loads ---------------------------------------------------------
xw_b7_vin_on     b7_vin_on     0 cparasitic c=4f
xw_b7_vin_off    b7_vin_off    0 cparasitic c=4f
xw_b7_ref_off    b7_ref_off    0 cparasitic c=4f
xw_b7_gnd_on     b7_gnd_on     0 cparasitic c=4f
xw_b6_vin_on     b6_vin_on     0 cparasitic c=4f
xw_b6_vin_off    b6_vin_off    0 cparasitic c=4f
xw_b6_ref_off    b6_ref_off    0 cparasitic c=4f
xw_b6_gnd_on     b6_gnd_on     0 cparasitic c=4f
xw_b5_vin_on     b5_vin_on     0 cparasitic c=4f
xw_b5_vin_off    b5_vin_off    0 cparasitic c=4f
xw_b5_ref_off    b5_ref_off    0 cparasitic c=4f
xw_b5_gnd_on     b5_gnd_on     0 cparasitic c=4f
xw_b4_vin_on     b4_vin_on     0 cparasitic c=4f
xw_b4_vin_off    b4_vin_off    0 cparasitic c=4f
xw_b4_ref_off    b4_ref_off    0 cparasitic c=4f
xw_b4_gnd_on     b4_gnd_on     0 cparasitic c=4f
xw_term_vin_on   term_vin_on   0 cparasitic c=4f
xw_term_vin_off  term_vin_off  0 cparasitic c=4f
xw_term_gnd_on   term_gnd_on   0 cparasitic c=4f
xw_b3_tap_on     b3_tap_on     0 cparasitic c=4f
xw_b3_gnd_on     b3_gnd_on     0 cparasitic c=4f
xw_b2_tap_on     b2_tap_on     0 cparasitic c=4f
xw_b2_gnd_on     b2_gnd_on     0 cparasitic c=4f
xw_b1_tap_on     b1_tap_on     0 cparasitic c=4f
xw_b1_gnd_on     b1_gnd_on     0 cparasitic c=4f
xw_b0_tap_on     b0_tap_on     0 cparasitic c=4f
xw_b0_gnd_on     b0_gnd_on     0 cparasitic c=4f
xw_half_tap_on   half_tap_on   0 cparasitic c=4f
xw_half_gnd_on   half_gnd_on   0 cparasitic c=4f
xw_ladder_gate   ladder_gate   0 cparasitic c=4f

.csparam half={0.5*vdd}

.save v(b7_vin_on) v(b7_vin_off) v(b7_ref_off) v(b7_gnd_on)
.save v(b6_vin_on) v(b6_vin_off) v(b6_ref_off) v(b6_gnd_on)
.save v(b5_vin_on) v(b5_vin_off) v(b5_ref_off) v(b5_gnd_on)
.save v(b4_vin_on) v(b4_vin_off) v(b4_ref_off) v(b4_gnd_on)
.save v(term_vin_on) v(term_vin_off) v(term_gnd_on)
.save v(b3_tap_on) v(b3_gnd_on) v(b2_tap_on) v(b2_gnd_on)
.save v(b1_tap_on) v(b1_gnd_on) v(b0_tap_on) v(b0_gnd_on)
.save v(half_tap_on) v(half_gnd_on)

* ---- analysis ------------------------------------------------------------------------
.control
tran 5p 2.0u 0 0.5n
linearize
let t  = time
let dt = t[1] - t[0]

* ---- paths of each leg -------------------------------------------------------------
* A path is on once a gate is past vdd/2: an NMOS gate above, a PMOS gate below.
* The vin path is a TG and counts as on while either half is on.
foreach leg b7 b6 b5 b4
  let pa_{$leg} = ((v({$leg}_vin_on) gt half) + (v({$leg}_vin_off) lt half)) gt 0
  let pb_{$leg} = v({$leg}_ref_off) lt half
  let pc_{$leg} = v({$leg}_gnd_on) gt half
end
let pa_term = ((v(term_vin_on) gt half) + (v(term_vin_off) lt half)) gt 0
let pb_term = 0*t
let pc_term = v(term_gnd_on) gt half
foreach leg b3 b2 b1 b0 half
  let pa_{$leg} = v({$leg}_tap_on) gt half
  let pb_{$leg} = 0*t
  let pc_{$leg} = v({$leg}_gnd_on) gt half
end

* ---- gap at every edge ---------------------------------------------------------------
* A leg switches at an edge when its path before differs from its path 90 ns
* later. Its gap is the time with no path on; any time with two paths on
* counts against it, and a leg that is not on exactly one path at either end
* reads -999 ns.
compose edges values 0.8u 0.9u 1.0u 1.1u 1.2u 1.3u 1.4u 1.5u 1.6u 1.7u 1.8u 1.9u
let window  = 90n
let gap_ns  = 999
let changes = 0
foreach leg b7 b6 b5 b4 term b3 b2 b1 b0 half
  let n     = pa_{$leg} + pb_{$leg} + pc_{$leg}
  let state = pa_{$leg} + 2*pb_{$leg} + 4*pc_{$leg}
  let worst = 999
  let k = 0
  while k < length(edges)
    let t0 = edges[k]
    let i0 = floor((t0 - 1n - t[0])/dt + 0.5)
    let i1 = floor((t0 + window - t[0])/dt + 0.5)
    if state[i0] ne state[i1]
      let inside = (t ge t0) * (t le t0 + window)
      let dead   = mean((n eq 0) * inside) * length(t) * dt * 1e9
      let both   = mean((n gt 1) * inside) * length(t) * dt * 1e9
      let gap    = dead
      if both > 0
        let gap = -both
      end
      if n[i0] ne 1
        let gap = -999
      end
      if n[i1] ne 1
        let gap = -999
      end
      if gap < worst
        let worst = gap
      end
      let changes = changes + 1
    end
    let k = k + 1
  end
  set name = "gap_{$leg}_ns"
  let {$name} = worst
  echo "gap_{$leg}_ns = $&worst"
  if worst < gap_ns
    let gap_ns = worst
  end
end

* 40 leg changes over the twelve edges
echo "changes = $&changes"
let missing = 40 - changes
if missing ne 0
  let gap_ns = -999
end
echo "gap_ns = $&gap_ns"
.endc

.end
