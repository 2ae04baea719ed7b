* ============================================================================
* first_conversion.sp  stand-in top plate and output word
* ============================================================================
* deck: benches/converter/first_conversion.sp
* drop: benches/converter/converter.spice
*
* The top plate swings to early at 0.5 us, before the measured span, and
* rests at 0.38 V from 0.95 us but for two peaks, first at t1 and then at
* t2. The word steps to word at 17 us.

.param vdd=1.2 vref=1.0
.param early=-0.5 first=-0.05 t1=9u second=1.05 t2=12u word=128

vword word 0 PWL(0 0 17u 0 17.01u {word})

.subckt top_plate gnd
vtop top gnd PWL(0 0 0.5u {early} 0.95u 0.38
+               {t1-0.1u} 0.38 {t1} {first}  {t1+0.1u} 0.38
+               {t2-0.1u} 0.38 {t2} {second} {t2+0.1u} 0.38 18u 0.38)
.ends top_plate

xadc 0 top_plate
