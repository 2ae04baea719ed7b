* ============================================================================
* ladder.spice  gated rhigh R-2R ladder for the lower nibble
* ============================================================================

.subckt ladder vref gate n1 n2 n3 n4 n5 vdda vssa

* ---- gate switch -------------------------------------------------------------
xgate  n0   gate      vref vdda sg13_lv_pmos w=10u  l=0.13u   $ 240 ohm at ff, 0.11 % of 2 R_u

* ---- series units --------------------------------------------------------------
* R_u = 160 kohm at tt (1 x 108 um), 3.1 uA from vref while on
xr01   n0 n1 vssa rhigh w=1u l=108u
xr12   n1 n2 vssa rhigh w=1u l=108u
xr23   n2 n3 vssa rhigh w=1u l=108u
xr34   n3 n4 vssa rhigh w=1u l=108u
xr45   n4 n5 vssa rhigh w=1u l=108u

* ---- shunt units ---------------------------------------------------------------
xr1a   n1 m1   vssa rhigh w=1u l=108u
xr1b   m1 vssa vssa rhigh w=1u l=108u
xr2a   n2 m2   vssa rhigh w=1u l=108u
xr2b   m2 vssa vssa rhigh w=1u l=108u
xr3a   n3 m3   vssa rhigh w=1u l=108u
xr3b   m3 vssa vssa rhigh w=1u l=108u
xr4a   n4 m4   vssa rhigh w=1u l=108u
xr4b   m4 vssa vssa rhigh w=1u l=108u
xr5    n5 vssa vssa rhigh w=1u l=108u

* ---- dummies -------------------------------------------------------------------
* The kit has no dummy resistor device, so the two end dummies are plain rhigh
* units with both ends on vssa.
xdummy1 vssa vssa vssa rhigh w=1u l=108u
xdummy2 vssa vssa vssa rhigh w=1u l=108u

.ends ladder
