output word: dout[7:0] patterns just past half the supply
* ============================================================================
* output_word.sp  known answers for the converter benches' code word
* ============================================================================
* Each bit sits 5 % of the supply beyond the threshold, high or low, so a
* word read at another threshold or with a bit weight out of place reads
* wrong.

.param vdd=1.2 pattern=0 high={0.55*vdd} low={0.45*vdd}
.include ../../../benches/converter/output_word.spice

.param b7={floor(pattern/128) - 2*floor(pattern/256)}
.param b6={floor(pattern/64)  - 2*floor(pattern/128)}
.param b5={floor(pattern/32)  - 2*floor(pattern/64)}
.param b4={floor(pattern/16)  - 2*floor(pattern/32)}
.param b3={floor(pattern/8)   - 2*floor(pattern/16)}
.param b2={floor(pattern/4)   - 2*floor(pattern/8)}
.param b1={floor(pattern/2)   - 2*floor(pattern/4)}
.param b0={pattern            - 2*floor(pattern/2)}

vd7 dout7 0 {b7 ? high : low}
vd6 dout6 0 {b6 ? high : low}
vd5 dout5 0 {b5 ? high : low}
vd4 dout4 0 {b4 ? high : low}
vd3 dout3 0 {b3 ? high : low}
vd2 dout2 0 {b2 ? high : low}
vd1 dout1 0 {b1 ? high : low}
vd0 dout0 0 {b0 ? high : low}

.control
foreach p 0 255 1 2 128 64 37 218 170 85
  alterparam pattern = $p
  reset
  op
  let code = v(word)
  echo "word_$p = $&code"
end
.endc

.end
