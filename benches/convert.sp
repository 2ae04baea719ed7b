coeladder convert: back-to-back conversions of a stepped input
* ============================================================================
* convert.sp  nine back-to-back conversions at 62.5 kS/s
* ============================================================================
* Eight code-centre levels in nine conversions: 0 V to 0.988 V and back,
* code 15 followed by 0 V, and a set of levels whose codes catch any swap
* of two bit weights but b1/b0. Each level is held until cycle 5 + 200 ns
* of its conversion, so every step lands after az has opened and before
* the first trial, and the next conversion meets the new level at cycle 0.
* Conversion k starts at 5 us + 16 us k; dout is read at cycle 14 + 500 ns.

.include cells/coeladder_analog.spice

* ---- levels (codes) ------------------------------------------------------
.param code0=146 code1=15  code2=0   code3=253 code4=0
.param code5=37  code6=219 code7=74  code8=110
.param tstep=5.2u tedge=5n

* ---- supplies and references ---------------------------------------------
.include benches/supplies.spice

* ---- sequencer, converter and output word -------------------------------
.include benches/converter.spice

* ---- input through 10 kohm -----------------------------------------------
vin vin_s 0 PWL(
+ 0 0 {tramp}      {code0/256*vref}
+ {5u+0*16u+tstep} {code0/256*vref}  {5u+0*16u+tstep+tedge} {code1/256*vref}
+ {5u+1*16u+tstep} {code1/256*vref}  {5u+1*16u+tstep+tedge} {code2/256*vref}
+ {5u+2*16u+tstep} {code2/256*vref}  {5u+2*16u+tstep+tedge} {code3/256*vref}
+ {5u+3*16u+tstep} {code3/256*vref}  {5u+3*16u+tstep+tedge} {code4/256*vref}
+ {5u+4*16u+tstep} {code4/256*vref}  {5u+4*16u+tstep+tedge} {code5/256*vref}
+ {5u+5*16u+tstep} {code5/256*vref}  {5u+5*16u+tstep+tedge} {code6/256*vref}
+ {5u+6*16u+tstep} {code6/256*vref}  {5u+6*16u+tstep+tedge} {code7/256*vref}
+ {5u+7*16u+tstep} {code7/256*vref}  {5u+7*16u+tstep+tedge} {code8/256*vref} )
rin vin_s vin 10k

* ---- clock and enable ----------------------------------------------------
vclk clk_s 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
ven  en_s  0 PWL(0 0 2.3u 0 2.302u {vdd})

.option method=gear reltol=1e-4
.save v(word) v(xadc.top)
.tran 5n 148u 0 20n

* ---- codes ---------------------------------------------------------------
.meas tran word0 find v(word) at={5u+0*16u+14.5u}
.meas tran word1 find v(word) at={5u+1*16u+14.5u}
.meas tran word2 find v(word) at={5u+2*16u+14.5u}
.meas tran word3 find v(word) at={5u+3*16u+14.5u}
.meas tran word4 find v(word) at={5u+4*16u+14.5u}
.meas tran word5 find v(word) at={5u+5*16u+14.5u}
.meas tran word6 find v(word) at={5u+6*16u+14.5u}
.meas tran word7 find v(word) at={5u+7*16u+14.5u}
.meas tran word8 find v(word) at={5u+8*16u+14.5u}

* ---- worst error against the code centres ------------------------------
.meas tran error_lsb param='max(max(max(abs(word0-code0), abs(word1-code1)), max(abs(word2-code2), abs(word3-code3))),
+                               max(max(abs(word4-code4), abs(word5-code5)), max(max(abs(word6-code6), abs(word7-code7)), abs(word8-code8))))'

* ---- top-plate range -----------------------------------------------------
.meas tran top_max_v max v(xadc.top) from=2u to=148u
.meas tran top_min_v min v(xadc.top) from=2u to=148u
.meas tran top_headroom_v param='vdd - top_max_v'

.end
