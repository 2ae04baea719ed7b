* ============================================================================
* latch.sp  stand-in latches whose comp edges the case sets
* ============================================================================
* deck: benches/comparator/latch.sp
* drop: xlow xhigh
*
* The deck's clock reaches clk_low and clk_high through ideal buffers and
* falls through half the supply at 1.501, 2.501 and 3.501 us. Each comp
* crosses half the supply at t1, t2 and t3, on its way to the levels l1, l2
* and l3 (in units of vdd), and starts at l0.

.param vdd=1.08
.param edge=0.5n
.param low_l0=0  low_t1=2.521u  low_l1=1  low_t2=3.526u  low_l2=0  low_t3=4.6u  low_l3=0
.param high_l0=0 high_t1=2.531u high_l1=1 high_t2=3.516u high_l2=0 high_t3=4.6u high_l3=0

vcomp_low comp_low 0 PWL(0 {low_l0*vdd}
+ {low_t1-edge} {low_l0*vdd} {low_t1+edge} {low_l1*vdd}
+ {low_t2-edge} {low_l1*vdd} {low_t2+edge} {low_l2*vdd}
+ {low_t3-edge} {low_l2*vdd} {low_t3+edge} {low_l3*vdd})
vcomp_high comp_high 0 PWL(0 {high_l0*vdd}
+ {high_t1-edge} {high_l0*vdd} {high_t1+edge} {high_l1*vdd}
+ {high_t2-edge} {high_l1*vdd} {high_t2+edge} {high_l2*vdd}
+ {high_t3-edge} {high_l2*vdd} {high_t3+edge} {high_l3*vdd})
