* ============================================================================
* output_word.spice  dout[7:0] as one code word
* ============================================================================
* Each bit counts once past half the supply.

bcode word 0 V = 128*u(v(dout7)-0.5*vdd) + 64*u(v(dout6)-0.5*vdd) + 32*u(v(dout5)-0.5*vdd)
+              + 16*u(v(dout4)-0.5*vdd) +  8*u(v(dout3)-0.5*vdd) +  4*u(v(dout2)-0.5*vdd)
+              +  2*u(v(dout1)-0.5*vdd) +      u(v(dout0)-0.5*vdd)
