* ============================================================================
* hold.sp  stand-in top plate and hold node with linear droop
* ============================================================================
* deck: benches/converter/hold.sp
* drop: xadc xrx
*
* From 5 us the top plate moves at top_rate and the hold node at hold_rate
* (V/s), and the top plate steps by b0_step at 17 us, the deck's b0 step.

.param vdd=1.32 vref=1.0
.param top0=0.40 top_rate=-300 hold0=0.38 hold_rate=-150 b0_step=3.9m

.subckt hold_node gnd
vhold hold gnd PWL(0 {hold0} 5u {hold0} 17.6u {hold0 + hold_rate*12.6u})
.ends hold_node

.subckt top_plate gnd
vtop top gnd PWL(0 {top0} 5u {top0} 17u {top0 + top_rate*12u}
+               17.002u {top0 + top_rate*12.002u + b0_step} 17.6u {top0 + top_rate*12.6u + b0_step})
xpreamp gnd hold_node
.ends top_plate

xadc 0 top_plate
