* ============================================================================
* dac_core.spice  capacitor DAC joined to its gated ladder
* ============================================================================

.include dac.spice
.include ladder.spice

.subckt dac_core top vin_bus vref sample ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0 vdda vssa

xdac    top vin_bus vref n1 n2 n3 n4 n5 sample dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0 vdda vssa dac
xladder vref ladder_en n1 n2 n3 n4 n5 vdda vssa ladder

* ---- wire estimates -------------------------------------------------------------
* taps run from the ladder beside the array to the ladder-unit switches
xwn1  n1 vssa cparasitic c=8f
xwn2  n2 vssa cparasitic c=8f
xwn3  n3 vssa cparasitic c=8f
xwn4  n4 vssa cparasitic c=8f
xwn5  n5 vssa cparasitic c=8f

.ends dac_core
