startup preamp bias after enable and after supply ramps
* ============================================================================
* startup.sp  bias start-up from power-down and from supply ramps
* ============================================================================

.include cells/preamp.spice

.param ten=2u tfast=1u trfast=10n tslow=1u trslow=40u

* ---- reference copy, held in the started state ------------------------------
* Its current is the band centre. The nodeset puts it in the started state; a
* bias stuck near zero current is caught by the floor check in the control block.
vsupr  vddr 0 {vdd}
xbazr  azr  vddr vddr 0 sg13g2_buf_1
xbber  benr vddr vddr 0 sg13g2_buf_1
xref   topr opr onr azr benr vddr 0 preamp
xctr   topr 0 cap_cmim w=32.6u l=32.6u
xcwr   topr 0 cparasitic c=76f
xclpr  opr  0 cparasitic c=50f
xclnr  onr  0 cparasitic c=50f
.nodeset v(xref.vbn)=0.15 v(xref.vbp)={vdd-0.5} v(xref.sup)={vdd}

* ---- enable from power-down ---------------------------------------------------
vsupe  vdde 0 {vdd}
vbufe  vbe  0 {vdd}
vene   ene  0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
xbaze  aze  vbe vbe 0 sg13g2_buf_1
xbbee  bene ene vbe 0 sg13g2_buf_1
xen    tope ope one aze bene vdde 0 preamp
xcte   tope 0 cap_cmim w=32.6u l=32.6u
xcwe   tope 0 cparasitic c=76f
xclpe  ope  0 cparasitic c=50f
xclne  one  0 cparasitic c=50f

* ---- fast supply ramp, bias_en high -------------------------------------------
vsupf  vddf 0 pwl(0 0 {tfast} 0 {tfast+trfast} {vdd})
vbuff  vbf  0 pwl(0 0 {tfast} 0 {tfast+trfast} {vdd})
xbazf  azf  vbf vbf 0 sg13g2_buf_1
xbbef  benf vbf vbf 0 sg13g2_buf_1
xfr    topf opf onf azf benf vddf 0 preamp
xctf   topf 0 cap_cmim w=32.6u l=32.6u
xcwf   topf 0 cparasitic c=76f
xclpf  opf  0 cparasitic c=50f
xclnf  onf  0 cparasitic c=50f

* ---- slow supply ramp, bias_en high -------------------------------------------
vsups  vdds 0 pwl(0 0 {tslow} 0 {tslow+trslow} {vdd})
vbufs  vbs  0 pwl(0 0 {tslow} 0 {tslow+trslow} {vdd})
xbazs  azs  vbs vbs 0 sg13g2_buf_1
xbbes  bens vbs vbs 0 sg13g2_buf_1
xsr    tops ops ons azs bens vdds 0 preamp
xcts   tops 0 cap_cmim w=32.6u l=32.6u
xcws   tops 0 cparasitic c=76f
xclps  ops  0 cparasitic c=50f
xclns  ons  0 cparasitic c=50f

.option method=gear reltol=1e-4
.control
save i(vsupr) i(vsupe) i(vsupf) i(vsups)
tran 1n 46u 0 20n

* ---- event times, as in the .param line ------------------------------------
let t_event_enable = 2u
let t_event_fast   = 1.01u
let t_event_slow   = 41u

* ---- band centre from the reference copy ------------------------------------
let ir = -i(vsupr)
meas tran iref avg ir from=40u to=46u
let iref_ua = iref*1e6
echo "iref_ua = $&iref_ua"
let ok_ref = iref gt 1u

* ---- last entry into the 5 % band, each case ----------------------------------
let ee = abs(-i(vsupe)/iref - 1)
let ef = abs(-i(vsupf)/iref - 1)
let es = abs(-i(vsups)/iref - 1)
meas tran tin_enable when ee=0.05 cross=LAST
meas tran tin_fast when ef=0.05 cross=LAST
meas tran tin_slow when es=0.05 cross=LAST
meas tran ee_end find ee at=46u
meas tran ef_end find ef at=46u
meas tran es_end find es at=46u

* A case that ends outside the band, or a reference that never started, reads 1000 us.
* Entering the band before the supply has settled counts as zero.
let t_enable_us    = max(0, (tin_enable - t_event_enable)*1e6)*(ee_end lt 0.05)*ok_ref + 1000*(1 - (ee_end lt 0.05)*ok_ref)
let t_fast_ramp_us = max(0, (tin_fast - t_event_fast)*1e6)*(ef_end lt 0.05)*ok_ref + 1000*(1 - (ef_end lt 0.05)*ok_ref)
let t_slow_ramp_us = max(0, (tin_slow - t_event_slow)*1e6)*(es_end lt 0.05)*ok_ref + 1000*(1 - (es_end lt 0.05)*ok_ref)
let t_us = max(vecmax(t_enable_us), max(vecmax(t_fast_ramp_us), vecmax(t_slow_ramp_us)))
echo "t_enable_us = $&t_enable_us"
echo "t_fast_ramp_us = $&t_fast_ramp_us"
echo "t_slow_ramp_us = $&t_slow_ramp_us"
echo "t_us = $&t_us"
.endc
.end
