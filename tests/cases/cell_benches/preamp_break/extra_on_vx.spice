* ============================================================================
* extra_on_vx.spice  extracted preamp with a fifth gate on vx
* ============================================================================
* preamp, extracted by Magic
.subckt preamp vx op on az bias_en vdda vssa
X0 cs cs cs cs sg13_lv_pmos ad=1.36p pd=8.68u as=23.5p ps=0.22m w=4u l=0.25u pre_layout=0
X1 cs vx op cs sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.25u pre_layout=0
X2 op vx cs cs sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.25u pre_layout=0
X3 on hold cs cs sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.25u pre_layout=0
X4 op vx cs cs sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.25u pre_layout=0
X5 cs vx op cs sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.25u pre_layout=0
X6 mida azs vx vssa sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X8 vssa vx vssa vssa sg13_lv_nmos w=1u l=1u
X7 vssa vssa vssa rhigh l=63.5u w=1u b=0
Cw0 cs vx 1.74855e-15
Cw1 vssa vx 1.61735e-15
.ends preamp

.subckt latch op on comp clk az bias_en vdda vssa
X0 comp vx vssa vssa sg13_lv_nmos w=1u l=0.13u
.ends latch
