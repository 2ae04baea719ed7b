* ============================================================================
* sequencer_fixture.spice  co-simulated sequencer with std-cell interface
* ============================================================================
* The RTL runs in Icarus through d_cosim. Its outputs pass through kit
* buffers (transistor netlists) on the digital supply, so the analog cells
* see real edges and the analog supply carries none of the buffer current.

.subckt sequencer_fixture clk en comp sample az bias_en ladder_en
+ dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vddd vssd

* ---- comp receiver -----------------------------------------------------
xcomp_rx  comp_rx comp vddd vssd  sg13g2_buf_1

* ---- logic -------------------------------------------------------------
ain   [clk en comp_rx] [clk_d en_d comp_d]  to_logic
aseq  [clk_d en_d comp_d]
+     [sample_d az_d bias_en_d ladder_en_d dp3_d dp2_d dp1_d dp0_d dl3_d dl2_d dl1_d dl0_d
+      dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d]  sequencer
aout  [sample_d az_d bias_en_d ladder_en_d dp3_d dp2_d dp1_d dp0_d dl3_d dl2_d dl1_d dl0_d]
+     [sample_r az_r bias_en_r ladder_en_r dp3_r dp2_r dp1_r dp0_r dl3_r dl2_r dl1_r dl0_r]  to_analog
aword [dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d]
+     [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy]  to_analog

.model to_logic  adc_bridge  in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-11 fall_delay=1e-11
.model sequencer d_cosim     simulation="ivlng" sim_args=["$ROOT/build/sim/coeladder_seq.vvp"] delay=1e-11
.model to_analog dac_bridge  out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9

* ---- output drivers ----------------------------------------------------
xsample    sample    sample_r    vddd vssd  sg13g2_buf_2
xaz        az        az_r        vddd vssd  sg13g2_buf_2
xbias_en   bias_en   bias_en_r   vddd vssd  sg13g2_buf_1
xladder_en ladder_en ladder_en_r vddd vssd  sg13g2_buf_1
xdp3       dp3       dp3_r       vddd vssd  sg13g2_buf_1
xdp2       dp2       dp2_r       vddd vssd  sg13g2_buf_1
xdp1       dp1       dp1_r       vddd vssd  sg13g2_buf_1
xdp0       dp0       dp0_r       vddd vssd  sg13g2_buf_1
xdl3       dl3       dl3_r       vddd vssd  sg13g2_buf_1
xdl2       dl2       dl2_r       vddd vssd  sg13g2_buf_1
xdl1       dl1       dl1_r       vddd vssd  sg13g2_buf_1
xdl0       dl0       dl0_r       vddd vssd  sg13g2_buf_1

.ends sequencer_fixture
