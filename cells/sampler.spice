* ============================================================================
* sampler.spice  input transmission gate with delayed opening
* ============================================================================

.subckt sampler vin vin_bus sample az vdda vssa

* ---- az falling-edge delay ---------------------------------------------------------
* The TG opens a few ns after az falls, so the charge is frozen by the az
* switch first and a step of vin in cycle 5 cannot reach the floating top
* plate. Only the falling edge is slowed: az_b charges through rhigh, so
* the delay follows R times C rather than a MOS current. rhigh runs slow
* when cold, and the detector's threshold, set near vdda - |Vtp| by its
* wide PMOS, comes earlier when the MOS is slow.
xd1p  pull  az   vdda vdda sg13_lv_pmos w=1u   l=0.3u
xrd   pull  az_b vssa rhigh w=0.5u l=12.5u               $ 37 kohm at tt
xd1n  az_b  az   vssa vssa sg13_lv_nmos w=0.3u  l=0.13u
xcd   az_b  vssa cap_cmim w=4.6u l=19.5u                 $ 135 fF; the drawn az_b wiring adds 8.5 fF
xd2p  az_late az_b vdda vdda sg13_lv_pmos w=2u   l=0.3u
xd2n  az_late az_b vssa vssa sg13_lv_nmos w=0.15u l=1u

* ---- gate drive ----------------------------------------------------------------
xgpa  on_b  sample  vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xgpb  on_b  az_late vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xgna  on_b  sample  s1   vssa sg13_lv_nmos w=0.6u l=0.13u
xgnb  s1    az_late vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xgip  on    on_b    vdda vdda sg13_lv_pmos w=0.6u l=0.5u
xgin  on    on_b    vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* ---- input TG --------------------------------------------------------------------
xtgn  vin_bus on   vin vssa sg13_lv_nmos w=4u l=0.3u    $ L = 0.3 um lowers Vt: 1.8 kohm mid-scale, 5.6 worst, ss -20 C
xtgp  vin_bus on_b vin vdda sg13_lv_pmos w=4u l=0.3u

.ends sampler
