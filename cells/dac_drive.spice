* ============================================================================
* dac_drive.spice  break-before-make drivers of the DAC switches
* ============================================================================

* ---- local gates -------------------------------------------------------------
* NMOS at the shortest L and PMOS at L = 0.5 um. In this kit the NMOS leaks
* more as L grows (ff 85 C: 1.9 nA/um at 0.13 um, 10 nA/um at 0.3 um), while
* the PMOS leaks less.

.subckt dac_inv a y vdda vssa
xp  y  a vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xna y  a s1   vssa sg13_lv_nmos w=0.3u l=0.13u   $ stacked pair leaks a quarter of one device
xnb s1 a vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends dac_inv

.subckt dac_nand2 a b y vdda vssa
xpa y  a vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xpb y  b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xna y  a s1   vssa sg13_lv_nmos w=0.3u l=0.13u
xnb s1 b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends dac_nand2

.subckt dac_nand3 a b c y vdda vssa
xpa y  a vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xpb y  b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xpc y  c vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xna y  a s1   vssa sg13_lv_nmos w=0.3u l=0.13u
xnb s1 b s2   vssa sg13_lv_nmos w=0.3u l=0.13u
xnc s2 c vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends dac_nand3

.subckt dac_nand4 a b c d y vdda vssa
xpa y  a vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xpb y  b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xpc y  c vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xpd y  d vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xna y  a s1   vssa sg13_lv_nmos w=0.3u l=0.13u
xnb s1 b s2   vssa sg13_lv_nmos w=0.3u l=0.13u
xnc s2 c s3   vssa sg13_lv_nmos w=0.3u l=0.13u
xnd s3 d vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends dac_nand4

* ---- binary group legs -------------------------------------------------------
* A leg turns on only when the other two read off at their last-switching
* gate nodes (vin_off, ref_off, gnd_off), so the legs break before they make
* although sample and the first trial change on one clock edge. Those nodes
* are this cell's outputs, so the interlock reads the driver side of the
* wire to the switch gates in dac_core.

.subckt dac_binary_drive vin_on vin_off ref_off gnd_on sample sample_b trial vdda vssa
xtrial_b trial    trial_b                          vdda vssa dac_inv
xvin_b   sample   ref_off gnd_off vin_b            vdda vssa dac_nand3
xvin_on  vin_b    vin_on                           vdda vssa dac_inv
xvin_off vin_on   vin_off                          vdda vssa dac_inv
xref_off sample_b trial   vin_off gnd_off ref_off  vdda vssa dac_nand4
xgnd_b   sample_b trial_b vin_off ref_off gnd_b    vdda vssa dac_nand4
xgnd_on  gnd_b    gnd_on                           vdda vssa dac_inv
xgnd_off gnd_on   gnd_off                          vdda vssa dac_inv
.ends dac_binary_drive

* ---- termination leg ---------------------------------------------------------
.subckt dac_term_drive vin_on vin_off gnd_on sample sample_b vdda vssa
xvin_b   sample   gnd_off vin_b  vdda vssa dac_nand2
xvin_on  vin_b    vin_on         vdda vssa dac_inv
xvin_off vin_on   vin_off        vdda vssa dac_inv
xgnd_b   sample_b vin_off gnd_b  vdda vssa dac_nand2
xgnd_on  gnd_b    gnd_on         vdda vssa dac_inv
xgnd_off gnd_on   gnd_off        vdda vssa dac_inv
.ends dac_term_drive

* ---- ladder unit leg ---------------------------------------------------------
* Sample has priority: the unit sees its tap only while sample is low.

.subckt dac_ladder_drive tap_on gnd_on sample_b trial vdda vssa
xreq_b   sample_b trial   req_b            vdda vssa dac_nand2
xtap_b   sample_b trial   gnd_off tap_b    vdda vssa dac_nand3
xtap_on  tap_b    tap_on                   vdda vssa dac_inv
xtap_off tap_on   tap_off                  vdda vssa dac_inv
xgnd_b   req_b    tap_off gnd_b            vdda vssa dac_nand2
xgnd_on  gnd_b    gnd_on                   vdda vssa dac_inv
xgnd_off gnd_on   gnd_off                  vdda vssa dac_inv
.ends dac_ladder_drive

* ---- half-LSB leg ------------------------------------------------------------
.subckt dac_half_drive tap_on gnd_on sample sample_b vdda vssa
xtap_b   sample   gnd_off tap_b  vdda vssa dac_nand2
xtap_on  tap_b    tap_on         vdda vssa dac_inv
xtap_off tap_on   tap_off        vdda vssa dac_inv
xgnd_b   sample_b tap_off gnd_b  vdda vssa dac_nand2
xgnd_on  gnd_b    gnd_on         vdda vssa dac_inv
xgnd_off gnd_on   gnd_off        vdda vssa dac_inv
.ends dac_half_drive

* ---- dac_drive ---------------------------------------------------------------
.subckt dac_drive sample ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0
+ b7_vin_on b7_vin_off b7_ref_off b7_gnd_on
+ b6_vin_on b6_vin_off b6_ref_off b6_gnd_on
+ b5_vin_on b5_vin_off b5_ref_off b5_gnd_on
+ b4_vin_on b4_vin_off b4_ref_off b4_gnd_on
+ term_vin_on term_vin_off term_gnd_on
+ b3_tap_on b3_gnd_on b2_tap_on b2_gnd_on b1_tap_on b1_gnd_on b0_tap_on b0_gnd_on
+ half_tap_on half_gnd_on ladder_gate vdda vssa

xsample_b sample sample_b vdda vssa dac_inv

* ---- binary units b7..b4 -----------------------------------------------------
xb7 b7_vin_on b7_vin_off b7_ref_off b7_gnd_on sample sample_b dp3 vdda vssa dac_binary_drive
xb6 b6_vin_on b6_vin_off b6_ref_off b6_gnd_on sample sample_b dp2 vdda vssa dac_binary_drive
xb5 b5_vin_on b5_vin_off b5_ref_off b5_gnd_on sample sample_b dp1 vdda vssa dac_binary_drive
xb4 b4_vin_on b4_vin_off b4_ref_off b4_gnd_on sample sample_b dp0 vdda vssa dac_binary_drive

* ---- termination, ladder units and half-LSB unit -----------------------------
xterm term_vin_on term_vin_off term_gnd_on sample sample_b vdda vssa dac_term_drive
xb3   b3_tap_on b3_gnd_on sample_b dl3 vdda vssa dac_ladder_drive
xb2   b2_tap_on b2_gnd_on sample_b dl2 vdda vssa dac_ladder_drive
xb1   b1_tap_on b1_gnd_on sample_b dl1 vdda vssa dac_ladder_drive
xb0   b0_tap_on b0_gnd_on sample_b dl0 vdda vssa dac_ladder_drive
xhalf half_tap_on half_gnd_on sample sample_b vdda vssa dac_half_drive

* ---- ladder gate -------------------------------------------------------------
xgatep ladder_gate ladder_en vdda vdda sg13_lv_pmos w=0.3u l=0.5u    $ long channel for low leakage
xgaten ladder_gate ladder_en vssa vssa sg13_lv_nmos w=0.3u l=0.13u   $ shortest L leaks least in this kit

.ends dac_drive
