* ============================================================================
* stand_ins.spice  ideal stand-ins for the kit's cells and devices
* ============================================================================

.subckt cparasitic a b c=1f
c1 a b {c}
.ends cparasitic

* 1.5 fF/um2, the kit's typical MIM density
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {1.5e-3*w*l}
.ends cap_cmim

* The buffers follow their input with no delay, so the bench's own clock
* edges reach the measured nodes unchanged.
.subckt sg13g2_buf_1 x a vdd vss
bx x vss V=v(a, vss)
.ends sg13g2_buf_1

.subckt sg13g2_buf_2 x a vdd vss
bx x vss V=v(a, vss)
.ends sg13g2_buf_2
