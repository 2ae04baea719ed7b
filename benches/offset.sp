coeladder offset: comparator trip point after one auto-zero
* ============================================================================
* offset.sp  converter-referred offset after auto-zero
* ============================================================================
* The DAC, preamp and latch are used without the sampler, whose switch
* opens with az; vin drives the vin bus through 10 kohm so the input can
* move after az opens. With sample held high and the ladder off, the ideal
* trip is the level held during auto-zero. After az opens at 3.5 us the
* input ramps 2 mV/us from -6 mV to +6 mV while the latch strobes every
* 100 ns, so one transient finds the trip within 0.2 mV. The clock only
* starts with the ramp; the latch is held in reset while az is high.

.include cells/dac_core.spice
.include cells/preamp.spice
.include cells/latch.spice

.param hold=0.5 span=6m slope=2e3 start=3.75u

* ---- supplies and references ---------------------------------------------
.include benches/supplies.spice

vin vin_s 0 PWL(0 0 {tramp} {hold} 3.6u {hold} 3.65u {hold-span} {start} {hold-span} {start+2*span/slope} {hold+span})
rin vin_s vin_bus 10k

* ---- clock and phases ----------------------------------------------------
vclk      clk_s       0 PULSE(0 {vdd} {start+0.2n} 2n 2n 48n 100n)
vbias_en  bias_en_s   0 PWL(0 0 1u 0 1.002u {vdd})
vaz       az_s        0 PWL(0 {vdd} 3.5u {vdd} 3.502u 0)

xclk       clk       clk_s       vddd 0 sg13g2_buf_2
xbias_en   bias_en   bias_en_s   vddd 0 sg13g2_buf_1
xaz        az        az_s        vddd 0 sg13g2_buf_2
xsample    sample    vddd        vddd 0 sg13g2_buf_2
xladder_en ladder_en 0           vddd 0 sg13g2_buf_1
xdp3       dp3       0           vddd 0 sg13g2_buf_1
xdp2       dp2       0           vddd 0 sg13g2_buf_1
xdp1       dp1       0           vddd 0 sg13g2_buf_1
xdp0       dp0       0           vddd 0 sg13g2_buf_1
xdl3       dl3       0           vddd 0 sg13g2_buf_1
xdl2       dl2       0           vddd 0 sg13g2_buf_1
xdl1       dl1       0           vddd 0 sg13g2_buf_1
xdl0       dl0       0           vddd 0 sg13g2_buf_1

* ---- comparator path as in the converter ---------------------------------
xdac     top vin_bus vref sample ladder_en dp3 dp2 dp1 dp0 dl3 dl2 dl1 dl0 vdda 0  dac_core
xpreamp  top top op on az bias_en vdda 0                                      preamp
xlatch   op on comp clk az bias_en vdda 0                                     latch
xw_top   top  0 cparasitic c=15f
xw_op    op   0 cparasitic c=4f
xw_on    on   0 cparasitic c=4f
xrx      comp_rx comp vddd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.save v(comp)
.tran 1n {start+2*span/slope+0.2u} 0 5n

* ---- trip ----------------------------------------------------------------
* Below the held level the comparator keeps the bit (comp 1). The first
* strobe after the ramp starts must read 1; a comp of 0 there means the
* offset lies below -6 mV, and the figure reads -99 mV. The strobes fall
* at start + 50 ns + k 100 ns.
.meas tran first find v(comp) at={start+95n}
.meas tran t_trip when v(comp)='0.5*vdd' fall=1 td={start+95n}
.meas tran t_strobe param='start + 50n + 100n*floor((t_trip-start-50n)/100n)'
.meas tran vos_mv param='first > 0.5*vdd ? 1e3*(slope*(t_strobe-start)-span) : -99'

.end
