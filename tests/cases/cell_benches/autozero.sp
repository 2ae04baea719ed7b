* ============================================================================
* autozero.sp  stand-in preamp with known own-side and cross gains
* ============================================================================
* deck: benches/comparator/autozero.sp
*
* Each side's output is own times P of its own input plus cross times P of
* the other side's, with P two real poles at p1 and p2. The vx side's input
* is the broken gate (vx_gate), its output the top plate (vx), and the hold
* node takes the hold side's output. The differential loop is then
* (own - cross) P.

.param vdd=1.2
.param own=-100 cross=1 p1=10k p2=2meg

.subckt preamp_break vx_gate vx op on az bias_en vdda vssa
ea1 a1 0 vx_gate 0 1
ra1 a1 a2 1
ca1 a2 0 {1/(6.283185307179586*p1)}
ea2 a3 0 a2   0 1
ra2 a3 a4 1
ca2 a4 0 {1/(6.283185307179586*p2)}
eb1 b1 0 hold 0 1
rb1 b1 b2 1
cb1 b2 0 {1/(6.283185307179586*p1)}
eb2 b3 0 b2   0 1
rb2 b3 b4 1
cb2 b4 0 {1/(6.283185307179586*p2)}
btop  vx    0 V=own*v(a4) + cross*v(b4)
bhold hold  0 V=own*v(b4) + cross*v(a4)
.ends preamp_break
