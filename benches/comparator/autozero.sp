autozero loop gain of the preamp in its auto-zero loop
* ============================================================================
* autozero.sp  auto-zero loop gain, broken at the input gate
* ============================================================================
* Run by autozero.sh, which adds preamp_break to the cells. preamp_break is
* the preamp with its input pair's gates on a first port of their own.

* ---- supply and controls ---------------------------------------------------
vdd    vdda 0 {vdd}
vss    vssa 0 0
xbaz   az   vdda vdda 0 sg13g2_buf_1
xbbe   ben  vdda vdda 0 sg13g2_buf_1

* ---- device under test -----------------------------------------------------
xdut   vxg top outp outn az ben vdda vssa preamp_break

* ---- loop break ----------------------------------------------------------------
* The inductor closes the loop at DC only; above a few hertz the source drives the gate.
lbrk   top  vxg  1e9
cbrk   vxg  vac  1
vac    vac  0    dc 0 ac 1

* ---- top plate: 21 DAC units, wiring, input gate stand-in -------------------
xcu1    top 0 cap_cmim w=7u l=7u
xcu2    top 0 cap_cmim w=7u l=7u
xcu3    top 0 cap_cmim w=7u l=7u
xcu4    top 0 cap_cmim w=7u l=7u
xcu5    top 0 cap_cmim w=7u l=7u
xcu6    top 0 cap_cmim w=7u l=7u
xcu7    top 0 cap_cmim w=7u l=7u
xcu8    top 0 cap_cmim w=7u l=7u
xcu9    top 0 cap_cmim w=7u l=7u
xcu10   top 0 cap_cmim w=7u l=7u
xcu11   top 0 cap_cmim w=7u l=7u
xcu12   top 0 cap_cmim w=7u l=7u
xcu13   top 0 cap_cmim w=7u l=7u
xcu14   top 0 cap_cmim w=7u l=7u
xcu15   top 0 cap_cmim w=7u l=7u
xcu16   top 0 cap_cmim w=7u l=7u
xcu17   top 0 cap_cmim w=7u l=7u
xcu18   top 0 cap_cmim w=7u l=7u
xcu19   top 0 cap_cmim w=7u l=7u
xcu20   top 0 cap_cmim w=7u l=7u
xcu21   top 0 cap_cmim w=7u l=7u
xctw   top 0 cparasitic c=40f
* The broken gate no longer loads the top plate, so its 14 fF is put back here.
xcgg   top 0 cparasitic c=14f

* ---- latch inputs --------------------------------------------------------------
xclp   outp 0 cparasitic c=50f
xcln   outn 0 cparasitic c=50f

.control
save v(top) v(vxg) v(xdut.hold)
ac dec 100 10 10g

* ---- single break, hold loop closed -------------------------------------------
* With the hold side closed the return ratio here stays near A/(A+2), below unity,
* because the common source hands half the signal to the other side.
let m   = v(top)/v(vxg)
let k   = v(xdut.hold)/v(vxg)
let sdb = db(m)
meas ac single_db find sdb at=100
meas ac single_peak_db max sdb

* ---- differential loop --------------------------------------------------------
* Open-loop gains a (own side) and b (cross) follow from m and k, taking the two
* halves as alike; a - b is the loop that sets auto-zero settling.
let a   = (m - k*k)/(1 - k*k)
let b   = k*(1 - a)
let h   = a - b
let gdb = db(h)
let ph  = 180/pi*cph(h)
meas ac gain_db find gdb at=100
meas ac ph_dc find ph at=100
meas ac ugf_hz when gdb=0 fall=1
meas ac ph_ugf find ph when gdb=0 fall=1
* The phase at 100 Hz already holds the first pole's lag there, so the
* loop's DC phase is taken as the nearest multiple of 180 degrees.
let ph_zero = 180*floor(ph_dc/180 + 0.5)
let pm_deg = 180 + ph_ugf - ph_zero
echo "pm_deg = $&pm_deg"
.endc
.end
