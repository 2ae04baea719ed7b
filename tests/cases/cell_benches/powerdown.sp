* ============================================================================
* powerdown.sp  stand-in supply and reference loads with en low
* ============================================================================
* deck: benches/converter/powerdown.sp
* drop: benches/converter/converter.spice
*
* vdda carries on while en is high and a tail of tail up to 100 ns before
* each window. In the clock-stopped window (24.3 to 34.3 us) it moves
* linearly from stop_a to stop_b, in the clock-running one (57.3 to 67.3 us)
* from run_a to run_b. vref carries stop_ref and run_ref in the windows.

.param vdd=1.32 vref=1.0
.param on=50u tail=2u
.param stop_a=100n stop_b=140n stop_ref=30n
.param run_a=180n  run_b=220n  run_ref=60n

iload_vdda vdda 0 PWL(0 {on} 14.3u {on} 14.31u {tail} 24.2u {tail} 24.3u {stop_a} 34.3u {stop_b}
+                     34.4u {tail} 35.3u {tail} 35.31u {on} 47.3u {on} 47.31u {tail}
+                     57.2u {tail} 57.3u {run_a} 67.3u {run_b} 67.5u {run_b})
iload_vref vref 0 PWL(0 {on} 14.3u {on} 14.31u {tail} 24.2u {tail} 24.3u {stop_ref} 34.3u {stop_ref}
+                     34.4u {tail} 35.3u {tail} 35.31u {on} 47.3u {on} 47.31u {tail}
+                     57.2u {tail} 57.3u {run_ref} 67.3u {run_ref} 67.5u {run_ref})
