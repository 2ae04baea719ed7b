coeladder agreement: eight code-centre levels, back-to-back, transistors
* ============================================================================
* agreement.sp  eight back-to-back conversions for the model comparison
* ============================================================================
* Run by agreement.sh, which puts the corner's header and the cells ahead
* of this text. en rises right after the supply ramp, conversion k starts
* at 3 us + 16 us k, and each level steps to the next at cycle 5 + 200 ns,
* after az has opened. dout is read at cycle 14 + 500 ns.

.include coeladder_analog_top.spice

* ---- levels (codes) ------------------------------------------------------
.param code0=2   code1=37  code2=73  code3=110
.param code4=128 code5=165 code6=201 code7=253
.param tstep=5.2u tedge=5n

* ---- supplies and references ---------------------------------------------
.include supplies.spice

* ---- sequencer, converter and output word -------------------------------
.include converter.spice

* ---- input through 10 kohm -----------------------------------------------
vin vin_s 0 PWL(
+ 0 0 {tramp}      {code0/256*vref}
+ {3u+0*16u+tstep} {code0/256*vref}  {3u+0*16u+tstep+tedge} {code1/256*vref}
+ {3u+1*16u+tstep} {code1/256*vref}  {3u+1*16u+tstep+tedge} {code2/256*vref}
+ {3u+2*16u+tstep} {code2/256*vref}  {3u+2*16u+tstep+tedge} {code3/256*vref}
+ {3u+3*16u+tstep} {code3/256*vref}  {3u+3*16u+tstep+tedge} {code4/256*vref}
+ {3u+4*16u+tstep} {code4/256*vref}  {3u+4*16u+tstep+tedge} {code5/256*vref}
+ {3u+5*16u+tstep} {code5/256*vref}  {3u+5*16u+tstep+tedge} {code6/256*vref}
+ {3u+6*16u+tstep} {code6/256*vref}  {3u+6*16u+tstep+tedge} {code7/256*vref} )
rin vin_s vin 10k

* ---- clock and enable ----------------------------------------------------
vclk clk_s 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
ven  en_s  0 PWL(0 0 0.8u 0 0.802u {vdd})

.option method=gear reltol=1e-4
.save v(word)
.tran 5n 130u 0 20n

* ---- codes ---------------------------------------------------------------
.meas tran word0 find v(word) at={3u+0*16u+14.5u}
.meas tran word1 find v(word) at={3u+1*16u+14.5u}
.meas tran word2 find v(word) at={3u+2*16u+14.5u}
.meas tran word3 find v(word) at={3u+3*16u+14.5u}
.meas tran word4 find v(word) at={3u+4*16u+14.5u}
.meas tran word5 find v(word) at={3u+5*16u+14.5u}
.meas tran word6 find v(word) at={3u+6*16u+14.5u}
.meas tran word7 find v(word) at={3u+7*16u+14.5u}

.end
