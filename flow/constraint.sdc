# ============================================================================
# constraint.sdc  timing constraints of the coeladder sequencer
# ============================================================================

current_design coeladder_seq

set clk_period    1000.0
set comp_max      100.0
set output_budget 500.0
set analog_load   0.010

set comparator [get_ports comp]
set outputs    [all_outputs]

# ---- clock ------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.20 [get_clocks clk]

# ---- drivers and loads ------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load $analog_load $outputs

# ---- derates ----------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- comparator -------------------------------------------------------------
# The latch resolves from the falling edge of clk and holds comp while clk is
# high, so comp is launched by the falling edge: at the earliest right at it,
# at the latest after the latch's resolve budget.
set_input_delay -clock clk -clock_fall -min 0.0       $comparator
set_input_delay -clock clk -clock_fall -max $comp_max $comparator

# ---- enable -----------------------------------------------------------------
# en clears the synchroniser, and through it every register, at any time, and
# its release is retimed by the two flops, so it has no clock relation. Its
# recovery and removal checks give way to a bound on the wire, and its hold
# side is dropped. The input delay only makes en a start point for the bound.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ---- analog outputs ---------------------------------------------------------
# The analog cells use every output half a cycle or more after the edge that
# launches it.
set_output_delay -clock clk -max $output_budget $outputs
set_output_delay -clock clk -min 0.0            $outputs
