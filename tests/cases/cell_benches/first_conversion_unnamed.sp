* ============================================================================
* first_conversion_unnamed.sp  stand-in converter with no top-plate net
* ============================================================================
* deck: benches/converter/first_conversion.sp
* drop: benches/converter/converter.spice
*
* The output word as in first_conversion.sp; xadc holds no net named top.

.param vdd=1.2 vref=1.0
.param word=128

vword word 0 PWL(0 0 17u 0 17.01u {word})

.subckt top_plate gnd
vplate plate gnd 0.38
.ends top_plate

xadc 0 top_plate
