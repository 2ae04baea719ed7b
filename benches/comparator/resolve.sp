coeladder resolve: 1 mV decisions after a full-scale opposite residue
* ============================================================================
* resolve.sp  comparator decision time from the trial edge
* ============================================================================

.include cells/coeladder_analog.spice

* b7 trial level (8 - 1/32 units over 16), 1 mV either side
.param trip=0.498046875 step=1m
.param lead0=500n lead1=300n lead2=200n lead3=150n lead4=100n lead5=75n lead6=50n
.param e=2n

* ---- supplies and references ---------------------------------------------
.include benches/common/supplies.spice

vin vin_s 0 PWL(0 0 {tramp} {trip+step} 19u {trip+step} 19.005u {trip-step})
rin vin_s vin 10k

* ---- clock and phases ----------------------------------------------------
* The phases come from PWL sources, not from the sequencer, so each case
* sets its own trial pattern. Each sign is auto-zeroed once (az to 4 us,
* and 20 to 22 us) and then decided at seven leads, 500 ns down to 50 ns.
* Each decision follows a full-scale opposite residue: trial 1111 before
* the plus decisions and 0000 before the minus ones, then 1000 a lead
* before the strobe. The ladder turns on a cycle before each az opens, so
* C0 holds vref/32.
vclk      clk_s 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
vbias_en  bias_en_s   0 PWL(0 0 1u 0 {1u+e} {vdd})
vaz       az_s        0 PWL(0 {vdd} 4u {vdd} {4u+e} 0 20u 0 {20u+e} {vdd} 22u {vdd} {22u+e} 0)
vsample   sample_s    0 PWL(0 0 1u 0 {1u+e} {vdd} 5u {vdd} {5u+e} 0 20u 0 {20u+e} {vdd} 23u {vdd} {23u+e} 0)
vladder   ladder_en_s 0 PWL(0 0 3u 0 {3u+e} {vdd} 5u {vdd} {5u+e} 0 21u 0 {21u+e} {vdd} 23u {vdd} {23u+e} 0)

* plus: b6..b4 on from each test's start to its decisive trial
vdp210    dp210_s     0 PWL(0 0
+ 5u  0 {5u+e}  {vdd} {6.5u-lead0}  {vdd} {6.5u-lead0+e}  0
+ 7u  0 {7u+e}  {vdd} {8.5u-lead1}  {vdd} {8.5u-lead1+e}  0
+ 9u  0 {9u+e}  {vdd} {10.5u-lead2} {vdd} {10.5u-lead2+e} 0
+ 11u 0 {11u+e} {vdd} {12.5u-lead3} {vdd} {12.5u-lead3+e} 0
+ 13u 0 {13u+e} {vdd} {14.5u-lead4} {vdd} {14.5u-lead4+e} 0
+ 15u 0 {15u+e} {vdd} {16.5u-lead5} {vdd} {16.5u-lead5+e} 0
+ 17u 0 {17u+e} {vdd} {18.5u-lead6} {vdd} {18.5u-lead6+e} 0)

* b7 on through every plus test, and in each minus test from its decisive trial
vdp3      dp3_s       0 PWL(0 0 5u 0 {5u+e} {vdd} 19u {vdd} {19u+e} 0
+ {24.5u-lead0} 0 {24.5u-lead0+e} {vdd} 25u {vdd} {25u+e} 0
+ {26.5u-lead1} 0 {26.5u-lead1+e} {vdd} 27u {vdd} {27u+e} 0
+ {28.5u-lead2} 0 {28.5u-lead2+e} {vdd} 29u {vdd} {29u+e} 0
+ {30.5u-lead3} 0 {30.5u-lead3+e} {vdd} 31u {vdd} {31u+e} 0
+ {32.5u-lead4} 0 {32.5u-lead4+e} {vdd} 33u {vdd} {33u+e} 0
+ {34.5u-lead5} 0 {34.5u-lead5+e} {vdd} 35u {vdd} {35u+e} 0
+ {36.5u-lead6} 0 {36.5u-lead6+e} {vdd})

xclk       clk       clk_s       vddd 0 sg13g2_buf_2
xbias_en   bias_en   bias_en_s   vddd 0 sg13g2_buf_1
xaz        az        az_s        vddd 0 sg13g2_buf_2
xsample    sample    sample_s    vddd 0 sg13g2_buf_2
xdp3       dp3       dp3_s       vddd 0 sg13g2_buf_1
xdp2       dp2       dp210_s     vddd 0 sg13g2_buf_1
xdp1       dp1       dp210_s     vddd 0 sg13g2_buf_1
xdp0       dp0       dp210_s     vddd 0 sg13g2_buf_1
xladder_en ladder_en ladder_en_s vddd 0 sg13g2_buf_1
xdl3       dl3       0           vddd 0 sg13g2_buf_1
xdl2       dl2       0           vddd 0 sg13g2_buf_1
xdl1       dl1       0           vddd 0 sg13g2_buf_1
xdl0       dl0       0           vddd 0 sg13g2_buf_1

* ---- converter analog top, comp into a kit input -------------------------
xadc vin vref clk sample az bias_en ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+    comp vdda 0  coeladder_analog
xrx  comp_rx comp vddd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.param step_limit=5n
.csparam half={0.5*vdd}
.csparam step_limit={step_limit}

.control
save v(clk) v(comp)
tran 1n 37.5u 0 $&step_limit

* ---- each lead, both signs -------------------------------------------------
* A test passes when comp, before its strobe, still holds the opposite
* decision, has its new sign at the sampling edge 0.5 us later, and keeps
* it to the end of the following clk-high phase. The figure takes the
* shortest lead down to which every test passes, plus the latch's own
* strobe-to-comp time there; a converter that fails at the sequencer's
* own lead reads 10 us.
compose leads values 500 300 200 150 100 75 50
let lead_ns = 0
let comp_ns = 1e4
let strobe_ns = 1e4
let passing = 1
let k = 0
while k lt 7
  let tp = 6.5u + 2u * k
  let tm = 24.5u + 2u * k
  let tp_before = tp - 50n
  let tp_sampled = tp + 490n
  let tp_held = tp + 950n
  let tp_trig = tp - 100n
  let tm_before = tm - 50n
  let tm_sampled = tm + 490n
  let tm_held = tm + 950n
  let tm_trig = tm - 100n
  let lead_k = leads[k]
  meas tran before_plus   find v(comp) at=$&tp_before
  meas tran sampled_plus  find v(comp) at=$&tp_sampled
  meas tran held_plus     find v(comp) at=$&tp_held
  meas tran before_minus  find v(comp) at=$&tm_before
  meas tran sampled_minus find v(comp) at=$&tm_sampled
  meas tran held_minus    find v(comp) at=$&tm_held
  let right_plus  = (before_plus lt half) and (sampled_plus gt half) and (held_plus gt half)
  let right_minus = (before_minus gt half) and (sampled_minus lt half) and (held_minus lt half)
  let right = right_plus and right_minus
  echo lead $&lead_k ns decides $&right
  if right and passing
    meas tran t_plus  trig v(clk) val=$&half fall=1 td=$&tp_trig targ v(comp) val=$&half rise=1 td=$&tp_trig
    meas tran t_minus trig v(clk) val=$&half fall=1 td=$&tm_trig targ v(comp) val=$&half fall=1 td=$&tm_trig
    let latch_ns = 1e9 * (t_plus + t_minus + abs(t_plus - t_minus)) / 2
    if k eq 0
      let strobe_ns = latch_ns
    end
    let lead_ns = lead_k
    let comp_ns = latch_ns
  else
    let passing = 0
  end
  let k = k + 1
end

* ---- figures ---------------------------------------------------------------
let t_ns = 1e4
if strobe_ns lt 1e4
  let t_ns = lead_ns + comp_ns
end
echo "lead_ns = $&lead_ns"
echo "strobe_ns = $&strobe_ns"
echo "t_ns = $&t_ns"
.endc

.end
