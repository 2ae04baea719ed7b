* ============================================================================
* startup.sp  stand-in supply currents for the start-up bench
* ============================================================================
* deck: benches/comparator/startup.sp
* drop: x* .nodeset
*
* The reference copy draws iref. Each other case draws a0 times iref from
* zero, then a piecewise-linear current through the points (t1, a1) to
* (t4, a4), times from its own event (enable, end of the fast ramp, end of
* the slow ramp) and currents in units of iref.

.param vdd=1.2
.param iref=4u
.param e_a0=0 e_t1=0    e_a1=0 e_t2=50n   e_a2=1.5 e_t3=0.5u  e_a3=1.5 e_t4=1.0u  e_a4=1.0
.param f_a0=0 f_t1=-10n f_a1=0 f_t2=0.19u f_a2=0.5 f_t3=0.49u f_a3=0.9 f_t4=0.59u f_a4=1.0
.param s_a0=0 s_t1=-40u s_a1=0 s_t2=0     s_a2=0.8 s_t3=0.5u  s_a3=1.2 s_t4=1.3u  s_a4=1.0

iloadr vddr 0 {iref}
iloade vdde 0 PWL(0 {e_a0*iref} {ten+e_t1} {e_a1*iref} {ten+e_t2} {e_a2*iref}
+                 {ten+e_t3} {e_a3*iref} {ten+e_t4} {e_a4*iref})
iloadf vddf 0 PWL(0 {f_a0*iref} {tfast+trfast+f_t1} {f_a1*iref} {tfast+trfast+f_t2} {f_a2*iref}
+                 {tfast+trfast+f_t3} {f_a3*iref} {tfast+trfast+f_t4} {f_a4*iref})
iloads vdds 0 PWL(0 {s_a0*iref} {tslow+trslow+s_t1} {s_a1*iref} {tslow+trslow+s_t2} {s_a2*iref}
+                 {tslow+trslow+s_t3} {s_a3*iref} {tslow+trslow+s_t4} {s_a4*iref})
