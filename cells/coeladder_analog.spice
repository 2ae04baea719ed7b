* ============================================================================
* coeladder_analog.spice  analog top of the coeladder converter
* ============================================================================

.include sampler.spice
.include dac_core.spice
.include preamp.spice
.include latch.spice

.subckt coeladder_analog vin vref clk sample az bias_en ladder_en
+ dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0 comp vdda vssa

* ---- blocks --------------------------------------------------------------
xsampler vin vin_bus sample az vdda vssa                          sampler
xdac     top vin_bus vref sample ladder_en dp3 dp2 dp1 dp0
+        dl3 dl2 dl1 dl0 vdda vssa                                dac_core
xpreamp  top top op on az bias_en vdda vssa                       preamp
xlatch   op on comp clk az bias_en vdda vssa                      latch

* ---- estimated wire loads ------------------------------------------------
* Until the core is drawn. The wiring inside the array is estimated in
* dac_core itself; these are the runs between the blocks.
xw_top       top       vssa  cparasitic c=15f    $ array edge to preamp gate, 80 um
xw_vin_bus   vin_bus   vssa  cparasitic c=15f    $ sampler to the array edge, 80 um
xw_vin       vin       vssa  cparasitic c=10f    $ pad side of the sampler
xw_vref      vref      vssa  cparasitic c=10f    $ pin to the array edge, 50 um
xw_op        op        vssa  cparasitic c=4f     $ preamp to latch, 20 um
xw_on        on        vssa  cparasitic c=4f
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

.ends coeladder_analog
