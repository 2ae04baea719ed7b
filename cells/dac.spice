* ============================================================================
* dac.spice  capacitor array with bottom-plate switches
* ============================================================================

* ---- local gates ---------------------------------------------------------------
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

* ---- binary group legs -----------------------------------------------------------
* A leg turns on only when the other two read off at their last-switching
* gate nodes (vin_off, ref_off, gnd_off), so the legs break before they make
* although sample and the first trial change on one clock edge.

.subckt dac_binary_leg bottom vin_bus vref sample sample_b trial vdda vssa wtg=1.4u wref=0.3u wgnd=0.3u
xtrial_b trial    trial_b                          vdda vssa dac_inv
xvin_b   sample   ref_off gnd_off vin_b            vdda vssa dac_nand3
xvin_on  vin_b    vin_on                           vdda vssa dac_inv
xvin_off vin_on   vin_off                          vdda vssa dac_inv
xref_off sample_b trial   vin_off gnd_off ref_off  vdda vssa dac_nand4
xgnd_b   sample_b trial_b vin_off ref_off gnd_b    vdda vssa dac_nand4
xgnd_on  gnd_b    gnd_on                           vdda vssa dac_inv
xgnd_off gnd_on   gnd_off                          vdda vssa dac_inv

xtgn  bottom vin_on  vin_bus vssa sg13_lv_nmos w={wtg}  l=0.3u
xtgp  bottom vin_off vin_bus vdda sg13_lv_pmos w={wtg}  l=0.3u
xref  bottom ref_off vref    vdda sg13_lv_pmos w={wref} l=0.13u
xgnd  bottom gnd_on  vssa    vssa sg13_lv_nmos w={wgnd} l=0.13u
.ends dac_binary_leg

* ---- termination leg ---------------------------------------------------------------
.subckt dac_term_leg bottom vin_bus sample sample_b vdda vssa
xvin_b   sample   gnd_off vin_b  vdda vssa dac_nand2
xvin_on  vin_b    vin_on         vdda vssa dac_inv
xvin_off vin_on   vin_off        vdda vssa dac_inv
xgnd_b   sample_b vin_off gnd_b  vdda vssa dac_nand2
xgnd_on  gnd_b    gnd_on         vdda vssa dac_inv
xgnd_off gnd_on   gnd_off        vdda vssa dac_inv

xtgn  bottom vin_on  vin_bus vssa sg13_lv_nmos w=1.4u l=0.3u   $ TG 18 kohm worst vin, ss -20 C
xtgp  bottom vin_off vin_bus vdda sg13_lv_pmos w=1.4u l=0.3u
xgnd  bottom gnd_on  vssa    vssa sg13_lv_nmos w=0.3u l=0.13u  $ 3 kohm on one unit
.ends dac_term_leg

* ---- ladder unit leg ---------------------------------------------------------------
* Sample has priority: the unit sees its tap only while sample is low.

.subckt dac_ladder_leg bottom tap sample_b trial vdda vssa wtap=0.5u ltap=0.13u
xreq_b   sample_b trial   req_b            vdda vssa dac_nand2
xtap_b   sample_b trial   gnd_off tap_b    vdda vssa dac_nand3
xtap_on  tap_b    tap_on                   vdda vssa dac_inv
xtap_off tap_on   tap_off                  vdda vssa dac_inv
xgnd_b   req_b    tap_off gnd_b            vdda vssa dac_nand2
xgnd_on  gnd_b    gnd_on                   vdda vssa dac_inv
xgnd_off gnd_on   gnd_off                  vdda vssa dac_inv

xtap  bottom tap_on tap  vssa sg13_lv_nmos w={wtap} l={ltap}
xgnd  bottom gnd_on vssa vssa sg13_lv_nmos w=0.3u   l=0.13u
.ends dac_ladder_leg

* ---- half-LSB leg ------------------------------------------------------------------
.subckt dac_half_leg bottom tap sample sample_b vdda vssa
xtap_b   sample   gnd_off tap_b  vdda vssa dac_nand2
xtap_on  tap_b    tap_on         vdda vssa dac_inv
xtap_off tap_on   tap_off        vdda vssa dac_inv
xgnd_b   sample_b tap_off gnd_b  vdda vssa dac_nand2
xgnd_on  gnd_b    gnd_on         vdda vssa dac_inv
xgnd_off gnd_on   gnd_off        vdda vssa dac_inv

xtap  bottom tap_on tap  vssa sg13_lv_nmos w=0.3u l=0.13u   $ n5 at 31 mV, full gate drive
xgnd  bottom gnd_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends dac_half_leg

* ---- dac ----------------------------------------------------------------------------
.subckt dac top vin_bus vref n1 n2 n3 n4 n5 sample dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0 vdda vssa

xsample_b sample sample_b vdda vssa dac_inv

* ---- binary units b7..b4 -----------------------------------------------------------
* vin TGs at L = 0.3 um, where this kit's lower threshold gives the most
* conductance at mid-scale; the b7 leg matches the sampler.
xleg7 bottom7 vin_bus vref sample sample_b dp3 vdda vssa dac_binary_leg wtg=4u   wref=2u   wgnd=1u    $ TG 5.6 kohm worst vin, ref 1.5 kohm at ss
xleg6 bottom6 vin_bus vref sample sample_b dp2 vdda vssa dac_binary_leg wtg=2u   wref=1u   wgnd=0.5u  $ TG 11 kohm worst vin at ss
xleg5 bottom5 vin_bus vref sample sample_b dp1 vdda vssa dac_binary_leg wtg=1.4u wref=0.5u wgnd=0.3u  $ TG 18 kohm worst vin at ss
xleg4 bottom4 vin_bus vref sample sample_b dp0 vdda vssa dac_binary_leg wtg=1.4u wref=0.3u wgnd=0.3u  $ TG 18 kohm worst vin at ss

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

* ---- termination unit ----------------------------------------------------------------
xlegt bottomt vin_bus sample sample_b vdda vssa dac_term_leg
xct   top bottomt cap_cmim w=7u l=7u

* ---- ladder units b3..b0 ---------------------------------------------------------------
xleg3 bottom3 n1 sample_b dl3 vdda vssa dac_ladder_leg wtap=1u   ltap=0.3u   $ n1 at 0.5 V: 10 kohm at ss -20 C
xleg2 bottom2 n2 sample_b dl2 vdda vssa dac_ladder_leg wtap=0.5u ltap=0.13u  $ n2 at 0.25 V: 4.5 kohm at ss
xleg1 bottom1 n3 sample_b dl1 vdda vssa dac_ladder_leg wtap=0.5u ltap=0.13u
xleg0 bottom0 n4 sample_b dl0 vdda vssa dac_ladder_leg wtap=0.5u ltap=0.13u

xc3  top bottom3 cap_cmim w=7u l=7u
xc2  top bottom2 cap_cmim w=7u l=7u
xc1  top bottom1 cap_cmim w=7u l=7u
xc0  top bottom0 cap_cmim w=7u l=7u

* ---- half-LSB unit ------------------------------------------------------------------
xlegh bottomh n5 sample sample_b vdda vssa dac_half_leg
xch   top bottomh cap_cmim w=7u l=7u

* ---- wire estimates -------------------------------------------------------------------
xwtop  top     vssa cparasitic c=15f   $ top plate across the array only
xwvin  vin_bus vssa cparasitic c=10f   $ bus along the vin legs inside the array
xwref  vref    vssa cparasitic c=10f   $ vref legs inside the array
xwb7   bottom7 vssa cparasitic c=8f
xwb6   bottom6 vssa cparasitic c=5f
xwb5   bottom5 vssa cparasitic c=4f
xwb4   bottom4 vssa cparasitic c=3f
xwbt   bottomt vssa cparasitic c=3f
xwb3   bottom3 vssa cparasitic c=3f
xwb2   bottom2 vssa cparasitic c=3f
xwb1   bottom1 vssa cparasitic c=3f
xwb0   bottom0 vssa cparasitic c=3f
xwbh   bottomh vssa cparasitic c=3f

.ends dac
