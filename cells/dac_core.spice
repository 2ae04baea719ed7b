* ============================================================================
* dac_core.spice  capacitor array, gated ladder and bottom-plate switches
* ============================================================================
* The drawn cell. Every switch gate is a port, driven from dac_drive.

.include ladder.spice

.subckt dac_core top vin_bus vref
+ b7_vin_on b7_vin_off b7_ref_off b7_gnd_on
+ b6_vin_on b6_vin_off b6_ref_off b6_gnd_on
+ b5_vin_on b5_vin_off b5_ref_off b5_gnd_on
+ b4_vin_on b4_vin_off b4_ref_off b4_gnd_on
+ term_vin_on term_vin_off term_gnd_on
+ b3_tap_on b3_gnd_on b2_tap_on b2_gnd_on b1_tap_on b1_gnd_on b0_tap_on b0_gnd_on
+ half_tap_on half_gnd_on ladder_gate vdda vssa

* ---- binary switches b7..b4 ---------------------------------------------------
* vin TGs at L = 0.3 um, where this kit's lower threshold gives the most
* conductance at mid-scale; the b7 TG matches the sampler.
xs7n  bottom7 b7_vin_on  vin_bus vssa sg13_lv_nmos w=4u   l=0.3u    $ TG 5.6 kohm worst vin, ss -20 C
xs7p  bottom7 b7_vin_off vin_bus vdda sg13_lv_pmos w=4u   l=0.3u
xs7r  bottom7 b7_ref_off vref    vdda sg13_lv_pmos w=2u   l=0.13u   $ 1.5 kohm at ss
xs7g  bottom7 b7_gnd_on  vssa    vssa sg13_lv_nmos w=1u   l=0.13u
xs6n  bottom6 b6_vin_on  vin_bus vssa sg13_lv_nmos w=2u   l=0.3u    $ TG 11 kohm worst vin at ss
xs6p  bottom6 b6_vin_off vin_bus vdda sg13_lv_pmos w=2u   l=0.3u
xs6r  bottom6 b6_ref_off vref    vdda sg13_lv_pmos w=1u   l=0.13u
xs6g  bottom6 b6_gnd_on  vssa    vssa sg13_lv_nmos w=0.5u l=0.13u
xs5n  bottom5 b5_vin_on  vin_bus vssa sg13_lv_nmos w=1.4u l=0.3u    $ TG 18 kohm worst vin at ss
xs5p  bottom5 b5_vin_off vin_bus vdda sg13_lv_pmos w=1.4u l=0.3u
xs5r  bottom5 b5_ref_off vref    vdda sg13_lv_pmos w=0.5u l=0.13u
xs5g  bottom5 b5_gnd_on  vssa    vssa sg13_lv_nmos w=0.3u l=0.13u
xs4n  bottom4 b4_vin_on  vin_bus vssa sg13_lv_nmos w=1.4u l=0.3u    $ TG 18 kohm worst vin at ss
xs4p  bottom4 b4_vin_off vin_bus vdda sg13_lv_pmos w=1.4u l=0.3u
xs4r  bottom4 b4_ref_off vref    vdda sg13_lv_pmos w=0.3u l=0.13u
xs4g  bottom4 b4_gnd_on  vssa    vssa sg13_lv_nmos w=0.3u l=0.13u

* ---- termination switches -----------------------------------------------------
xstn  bottomt term_vin_on  vin_bus vssa sg13_lv_nmos w=1.4u l=0.3u  $ TG 18 kohm worst vin, ss -20 C
xstp  bottomt term_vin_off vin_bus vdda sg13_lv_pmos w=1.4u l=0.3u
xstg  bottomt term_gnd_on  vssa    vssa sg13_lv_nmos w=0.3u l=0.13u $ 3 kohm on one unit

* ---- ladder unit switches b3..b0 ----------------------------------------------
xs3t  bottom3 b3_tap_on n1   vssa sg13_lv_nmos w=1u   l=0.3u        $ n1 at 0.5 V: 10 kohm at ss -20 C
xs3g  bottom3 b3_gnd_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xs2t  bottom2 b2_tap_on n2   vssa sg13_lv_nmos w=0.5u l=0.13u       $ n2 at 0.25 V: 4.5 kohm at ss
xs2g  bottom2 b2_gnd_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xs1t  bottom1 b1_tap_on n3   vssa sg13_lv_nmos w=0.5u l=0.13u
xs1g  bottom1 b1_gnd_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xs0t  bottom0 b0_tap_on n4   vssa sg13_lv_nmos w=0.5u l=0.13u
xs0g  bottom0 b0_gnd_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* ---- half-LSB unit switches ---------------------------------------------------
xsht  bottomh half_tap_on n5   vssa sg13_lv_nmos w=0.3u l=0.13u     $ n5 at 31 mV, full gate drive
xshg  bottomh half_gnd_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* ---- ladder -------------------------------------------------------------------
xladder vref ladder_gate n1 n2 n3 n4 n5 vdda vssa ladder

* ---- array: 21 units of 7 x 7 um, 73.5 fF ------------------------------------
xc7a top bottom7 cap_cmim w=7u l=7u
xc7b top bottom7 cap_cmim w=7u l=7u
xc7c top bottom7 cap_cmim w=7u l=7u
xc7d top bottom7 cap_cmim w=7u l=7u
xc7e top bottom7 cap_cmim w=7u l=7u
xc7f top bottom7 cap_cmim w=7u l=7u
xc7g top bottom7 cap_cmim w=7u l=7u
xc7h top bottom7 cap_cmim w=7u l=7u
xc6a top bottom6 cap_cmim w=7u l=7u
xc6b top bottom6 cap_cmim w=7u l=7u
xc6c top bottom6 cap_cmim w=7u l=7u
xc6d top bottom6 cap_cmim w=7u l=7u
xc5a top bottom5 cap_cmim w=7u l=7u
xc5b top bottom5 cap_cmim w=7u l=7u
xc4  top bottom4 cap_cmim w=7u l=7u
xct  top bottomt cap_cmim w=7u l=7u
xc3  top bottom3 cap_cmim w=7u l=7u
xc2  top bottom2 cap_cmim w=7u l=7u
xc1  top bottom1 cap_cmim w=7u l=7u
xc0  top bottom0 cap_cmim w=7u l=7u
xch  top bottomh cap_cmim w=7u l=7u

.ends dac_core
