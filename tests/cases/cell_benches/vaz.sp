* ============================================================================
* vaz.sp  stand-in preamp with a known top-plate and hold level
* ============================================================================
* deck: benches/comparator/vaz.sp
*
* The top plate sits at early until 3.45 us, drops to top_a at 3.5 us and
* moves linearly to top_b at 4 us. The hold node does the same from
* hold_early to hold_a and hold_b. The preamp draws idd from vdda.

.param vdd=1.2
.param early=0.9 top_a=0.35 top_b=0.39
.param hold_early=0.1 hold_a=0.36 hold_b=0.36
.param idd=5u

.subckt preamp vx op on az bias_en vdda vssa
vtop  vx    0 PWL(0 {early} 3.45u {early} 3.5u {top_a} 4u {top_b})
vhold hold  0 PWL(0 {hold_early} 3.45u {hold_early} 3.5u {hold_a} 4u {hold_b})
iload vdda vssa {idd}
.ends preamp
