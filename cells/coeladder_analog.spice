* ============================================================================
* coeladder_analog.spice  analog top of the coeladder converter
* ============================================================================

.include sampler.spice
.include dac_drive.spice
.include dac_core.spice
.include preamp.spice
.include latch.spice

.subckt coeladder_analog vin vref clk sample az bias_en ladder_en
+ dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0 comp vdda vssa

* ---- blocks --------------------------------------------------------------
xsampler vin vin_bus sample az vdda vssa                          sampler
xdrive   sample ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+        b7_vin_on b7_vin_off b7_ref_off b7_gnd_on b6_vin_on b6_vin_off b6_ref_off b6_gnd_on
+        b5_vin_on b5_vin_off b5_ref_off b5_gnd_on b4_vin_on b4_vin_off b4_ref_off b4_gnd_on
+        term_vin_on term_vin_off term_gnd_on b3_tap_on b3_gnd_on b2_tap_on b2_gnd_on
+        b1_tap_on b1_gnd_on b0_tap_on b0_gnd_on half_tap_on half_gnd_on ladder_gate
+        vdda vssa                                                dac_drive
xdac     top vin_bus vref
+        b7_vin_on b7_vin_off b7_ref_off b7_gnd_on b6_vin_on b6_vin_off b6_ref_off b6_gnd_on
+        b5_vin_on b5_vin_off b5_ref_off b5_gnd_on b4_vin_on b4_vin_off b4_ref_off b4_gnd_on
+        term_vin_on term_vin_off term_gnd_on b3_tap_on b3_gnd_on b2_tap_on b2_gnd_on
+        b1_tap_on b1_gnd_on b0_tap_on b0_gnd_on half_tap_on half_gnd_on ladder_gate
+        vdda vssa                                                dac_core
xpreamp  top op on az bias_en vdda vssa                           preamp
xlatch   op on comp clk az bias_en vdda vssa                      latch

* ---- estimated wire loads ------------------------------------------------
* Runs between the blocks, which are placed but not drawn. The drawn core's
* own wiring comes with its extracted netlist.
xw_top       top       vssa  cparasitic c=15f    $ array edge to preamp gate, 80 um
xw_vin_bus   vin_bus   vssa  cparasitic c=15f    $ sampler to the array edge, 80 um
xw_vin       vin       vssa  cparasitic c=10f    $ pad side of the sampler
xw_vref      vref      vssa  cparasitic c=10f    $ pin to the array edge, 50 um
xw_op        op        vssa  cparasitic c=14f    $ preamp to latch, 20 um, and latch input routing
xw_on        on        vssa  cparasitic c=14f
xw_comp      comp      vssa  cparasitic c=10f    $ to the sequencer edge, 50 um
xw_clk       clk       vssa  cparasitic c=8f
xw_sample    sample    vssa  cparasitic c=15f    $ sampler and every group driver
xw_az        az        vssa  cparasitic c=12f    $ sampler, preamp and latch
xw_bias_en   bias_en   vssa  cparasitic c=8f
xw_ladder_en ladder_en vssa  cparasitic c=8f
xw_dp3       dp3       vssa  cparasitic c=6f
xw_dp2       dp2       vssa  cparasitic c=6f
xw_dp1       dp1       vssa  cparasitic c=6f
xw_dp0       dp0       vssa  cparasitic c=6f
xw_dl3       dl3       vssa  cparasitic c=6f
xw_dl2       dl2       vssa  cparasitic c=6f
xw_dl1       dl1       vssa  cparasitic c=6f
xw_dl0       dl0       vssa  cparasitic c=6f

* ---- switch gate lines ---------------------------------------------------
* dac_drive sits along the core's switch row, 20 to 40 um from each gate.
xw_b7_vin_on     b7_vin_on     vssa  cparasitic c=4f
xw_b7_vin_off    b7_vin_off    vssa  cparasitic c=4f
xw_b7_ref_off    b7_ref_off    vssa  cparasitic c=4f
xw_b7_gnd_on     b7_gnd_on     vssa  cparasitic c=4f
xw_b6_vin_on     b6_vin_on     vssa  cparasitic c=4f
xw_b6_vin_off    b6_vin_off    vssa  cparasitic c=4f
xw_b6_ref_off    b6_ref_off    vssa  cparasitic c=4f
xw_b6_gnd_on     b6_gnd_on     vssa  cparasitic c=4f
xw_b5_vin_on     b5_vin_on     vssa  cparasitic c=4f
xw_b5_vin_off    b5_vin_off    vssa  cparasitic c=4f
xw_b5_ref_off    b5_ref_off    vssa  cparasitic c=4f
xw_b5_gnd_on     b5_gnd_on     vssa  cparasitic c=4f
xw_b4_vin_on     b4_vin_on     vssa  cparasitic c=4f
xw_b4_vin_off    b4_vin_off    vssa  cparasitic c=4f
xw_b4_ref_off    b4_ref_off    vssa  cparasitic c=4f
xw_b4_gnd_on     b4_gnd_on     vssa  cparasitic c=4f
xw_term_vin_on   term_vin_on   vssa  cparasitic c=4f
xw_term_vin_off  term_vin_off  vssa  cparasitic c=4f
xw_term_gnd_on   term_gnd_on   vssa  cparasitic c=4f
xw_b3_tap_on     b3_tap_on     vssa  cparasitic c=4f
xw_b3_gnd_on     b3_gnd_on     vssa  cparasitic c=4f
xw_b2_tap_on     b2_tap_on     vssa  cparasitic c=4f
xw_b2_gnd_on     b2_gnd_on     vssa  cparasitic c=4f
xw_b1_tap_on     b1_tap_on     vssa  cparasitic c=4f
xw_b1_gnd_on     b1_gnd_on     vssa  cparasitic c=4f
xw_b0_tap_on     b0_tap_on     vssa  cparasitic c=4f
xw_b0_gnd_on     b0_gnd_on     vssa  cparasitic c=4f
xw_half_tap_on   half_tap_on   vssa  cparasitic c=4f
xw_half_gnd_on   half_gnd_on   vssa  cparasitic c=4f
xw_ladder_gate   ladder_gate   vssa  cparasitic c=4f

.ends coeladder_analog
