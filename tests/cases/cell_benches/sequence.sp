* ============================================================================
* sequence.sp  stand-in top plate and words for a convert part
* ============================================================================
* deck: benches/converter/sequence.sp
* drop: coeladder_analog_top.spice benches/converter/converter.spice
*
* Conversion k is read at 17.5 us + 16 us k, and the word steps to word_k
* 0.6 us before. The top plate swings to early at 0.5 us, before the
* measured span, and rests at 0.38 V from 0.95 us but for two peaks, first
* at t1 and then at t2. The transient stops with an error at abort_at.

.param vdd=1.2 vref=1.0
.param word_0=0 word_1=0 word_2=0 word_3=0
.param early=-0.5 first=-0.05 t1=9u second=1.05 t2=12u
.param abort_at=1

vword word 0 PWL(0 0 16.9u 0 16.91u {word_0} 32.9u {word_0} 32.91u {word_1}
+                48.9u {word_1} 48.91u {word_2} 64.9u {word_2} 64.91u {word_3} 70u {word_3})

.subckt top_plate gnd
vtop top gnd PWL(0 0 0.5u {early} 0.95u 0.38
+               {t1-0.1u} 0.38 {t1} {first}  {t1+0.1u} 0.38
+               {t2-0.1u} 0.38 {t2} {second} {t2+0.1u} 0.38 70u 0.38)
.ends top_plate

xadc 0 top_plate

babort abort 0 V=ln(abort_at - time)
rabort abort 0 1k
