coeladder vaz: top-plate level during auto-zero
* ============================================================================
* vaz.sp  auto-zero level of the preamp after power-up
* ============================================================================

.include cells/preamp.spice

* ---- supplies and controls ---------------------------------------------------
* Powered up from zero as in the converter, so the level is the one the bias
* reaches by its own start-up, not an operating point picked by the solver.
.param tramp=0.5u
vdda   vdda 0 PWL(0 0 {tramp} {vdd})
vben   ben_s 0 PWL(0 0 0.6u 0 0.602u {vdd})
xbaz   az   vdda  vdda 0 sg13g2_buf_1
xbbe   ben  ben_s vdda 0 sg13g2_buf_1

* ---- preamp in auto-zero, top plate of 21 units --------------------------------
xdut   top outp outn az ben vdda 0 preamp
xct    top 0 cap_cmim w=32.6u l=32.6u
xcw    top 0 cparasitic c=76f
xclp   outp 0 cparasitic c=50f
xcln   outn 0 cparasitic c=50f

.option method=gear reltol=1e-4
.save v(top) v(xdut.hold) i(vdda)
.tran 1n 4u 0 10n

.meas tran vaz_v   avg v(top)       from=3.5u to=4u
.meas tran hold_v  avg v(xdut.hold) from=3.5u to=4u
.meas tran idd     avg i(vdda)      from=3.5u to=4u
.meas tran idd_ua  param='-idd*1e6'

.end
