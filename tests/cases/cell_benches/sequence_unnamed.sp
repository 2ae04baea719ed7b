* ============================================================================
* sequence_unnamed.sp  stand-in converter with no top-plate net
* ============================================================================
* deck: benches/converter/sequence.sp
* drop: coeladder_analog_top.spice benches/converter/converter.spice
*
* The words as in sequence.sp; xadc holds no net named top.

.param vdd=1.2 vref=1.0
.param word_0=0 word_1=0 word_2=0 word_3=0

vword word 0 PWL(0 0 16.9u 0 16.91u {word_0} 32.9u {word_0} 32.91u {word_1}
+                48.9u {word_1} 48.91u {word_2} 64.9u {word_2} 64.91u {word_3} 70u {word_3})

.subckt top_plate gnd
vplate plate gnd 0.38
.ends top_plate

xadc 0 top_plate
