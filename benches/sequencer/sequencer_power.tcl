# ============================================================================
# sequencer_power.tcl  routed sequencer power at typical
# ============================================================================

set result $::env(FLOW_RESULT)

# ---- design -----------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_verilog $result/6_final.v
link_design coeladder_seq

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $result/6_final.spef

# ---- activity ---------------------------------------------------------------
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FILE)

with_output_to_variable annotation { report_activity_annotation }
puts $annotation
if {![regexp -line {^vcd\s+([0-9]+)$} $annotation -> annotated]} { set annotated 0 }
if {![regexp -line {^unannotated\s+([0-9]+)$} $annotation -> unannotated]} {
    error "no activity annotation count"
}
puts "activity_annotated_pins = $annotated"
puts "activity_unannotated_pins = $unannotated"

# ---- power ------------------------------------------------------------------
# OpenSTA adds an input pin's default internal-power group to its conditional
# groups, where the Liberty means it only for states none of them covers. The
# flip-flops' clock pins count about twice their energy, so the figure is an
# upper bound.
with_output_to_variable report { report_power -digits 6 }
puts $report
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> internal switching leakage total]} {
    error "no total in report_power"
}
foreach value [list $internal $switching $leakage $total] {
    if {![string is double -strict $value] || $value < 0} { error "report_power total reads $value" }
}
if {abs($internal + $switching + $leakage - $total) > 1e-5 * $total + 1e-12} {
    error "report_power total $total is not internal $internal, switching $switching and leakage $leakage"
}
puts [format "sequencer_internal_uw = %.4f" [expr {$internal * 1e6}]]
puts [format "sequencer_switching_uw = %.4f" [expr {$switching * 1e6}]]
puts [format "sequencer_leakage_uw = %.4f" [expr {$leakage * 1e6}]]
puts [format "sequencer_uw = %.4f" [expr {$total * 1e6}]]
