* ============================================================================
* converter.spice  sequencer, analog top and output word for the benches
* ============================================================================
* The bench supplies clk_s, en_s and vin, and includes supplies.spice first.

.include sequencer_fixture.spice

* ---- clock and enable buffers --------------------------------------------
xclk clk clk_s vddd 0 sg13g2_buf_2
xen  en  en_s  vddd 0 sg13g2_buf_1

* ---- converter -----------------------------------------------------------
xseq clk en comp sample az bias_en ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+    dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vddd 0  sequencer_fixture
xadc vin vref clk sample az bias_en ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+    comp vdda 0  coeladder_analog

* ---- output word ---------------------------------------------------------
.include output_word.spice
