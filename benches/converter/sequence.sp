coeladder sequence: back-to-back conversions of up to four levels
* ============================================================================
* sequence.sp  back-to-back conversions of one part of a level list
* ============================================================================

.include coeladder_analog_top.spice
.include levels.spice

.param tstep=5.2u tedge=5n lsb={vref/256}

* ---- supplies and references ---------------------------------------------
.include benches/common/supplies.spice

* ---- sequencer, converter and output word -------------------------------
.include benches/converter/converter.spice

* ---- input through 10 kohm -----------------------------------------------
* levels.spice, written beside the deck, gives count and level0 to level3
* in LSB of vref/256. Conversion k starts at 3 us + 16 us k, and each level
* steps to the next at cycle 5 + 200 ns, after az has opened.
vin vin_s 0 PWL(
+ 0 0 {tramp}      {level0*lsb}
+ {3u+0*16u+tstep} {level0*lsb}  {3u+0*16u+tstep+tedge} {level1*lsb}
+ {3u+1*16u+tstep} {level1*lsb}  {3u+1*16u+tstep+tedge} {level2*lsb}
+ {3u+2*16u+tstep} {level2*lsb}  {3u+2*16u+tstep+tedge} {level3*lsb} )
rin vin_s vin 10k

* ---- clock and enable ----------------------------------------------------
vclk clk_s 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
ven  en_s  0 PWL(0 0 0.8u 0 0.802u {vdd})

* reltol 2e-4 moves the top plate by under 5 uV against 1e-4 at tt, ss and
* ff (code 128), and saves a seventh of the run time.
.option method=gear reltol=2e-4
.csparam count={count} tstop={3u+count*16u} supply={vdd}

.control
save v(word) v(xadc.top)
tran 5n $&tstop 0 20n

* ---- codes ---------------------------------------------------------------
* A find that fails keeps its last value, so each word is preset to -1,
* which sequence.py refuses as no code.
let k = 0
while k lt count
  let t_read = 3u + 16u * k + 14.5u
  let code = -1
  meas tran code find v(word) at=$&t_read
  echo "word$&k = $&code"
  let k = k + 1
end

* ---- top-plate range -----------------------------------------------------
meas tran top_max_v max v(xadc.top) from=1u to=$&tstop
meas tran top_min_v min v(xadc.top) from=1u to=$&tstop
echo "top_max_v = $&top_max_v"
echo "top_min_v = $&top_min_v"
let top_headroom_v = supply - top_max_v
echo "top_headroom_v = $&top_headroom_v"
.endc

.end
