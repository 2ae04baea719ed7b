* ============================================================================
* no_preamp.spice  netlist without a preamp
* ============================================================================
.subckt latch op on comp clk az bias_en vdda vssa
X0 comp vx vssa vssa sg13_lv_nmos w=1u l=0.13u
.ends latch
