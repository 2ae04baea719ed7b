* ============================================================================
* supplies.spice  analog and digital supplies, vref through 100 ohm
* ============================================================================
* The supplies and the reference rise together from zero, so the operating
* point is the trivial one and the circuit powers up as on chip. A bench's
* input follows the same ramp.

.param tramp=0.5u
vdda    vdda   0  PWL(0 0 {tramp} {vdd})
vddd    vddd   0  PWL(0 0 {tramp} {vdd})
vref    vref_s 0  PWL(0 0 {tramp} {vref})
rref    vref_s vref 100
