* ============================================================================
* sampler.spice  input transmission gate with delayed opening
* ============================================================================

.subckt sampler vin vin_bus sample az vdda vssa

* ---- az falling-edge delay ---------------------------------------------------------
* The TG opens a few ns after az falls, so the charge is frozen by the az
* switch first and a step of vin in cycle 5 cannot reach the floating top
* plate. Only the falling edge is slowed: the weak PMOS charges az_b.
xd1p  az_b  az   vdda vdda sg13_lv_pmos w=0.15u l=1.5u    $ slow pull-up: 5.0 ns at ff -20 C, 15.5 ns at ss 85 C
xd1n  az_b  az   vssa vssa sg13_lv_nmos w=0.3u  l=0.13u
xcd   az_b  vssa cap_cmim w=4.2u l=4.2u                  $ 26 fF delay load; the drawn az_b wiring adds about 6 fF
xd2p  az_late az_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xd2n  az_late az_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u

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
