* ============================================================================
* hold_unnamed.sp  stand-in top plate whose preamp has no hold node
* ============================================================================
* deck: benches/converter/hold.sp
* drop: xadc xrx
*
* The top plate as in hold.sp, with no xpreamp.hold to probe.

.param vdd=1.32 vref=1.0
.param top0=0.40 top_rate=-300 b0_step=3.9m

.subckt top_plate gnd
vtop top gnd PWL(0 {top0} 5u {top0} 17u {top0 + top_rate*12u}
+               17.002u {top0 + top_rate*12.002u + b0_step} 17.6u {top0 + top_rate*12.6u + b0_step})
.ends top_plate

xadc 0 top_plate
