# ============================================================================
# sequencer_flow.tcl  routed sequencer timed at one corner
# ============================================================================

set result  $::env(FLOW_RESULT)
set corner  $::env(FLOW_CORNER)
set sdc     $::env(FLOW_SDC)

# ---- design -----------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_verilog $result/6_final.v
link_design coeladder_seq

read_sdc $sdc
set_propagated_clock [all_clocks]

# The derates are restated here, so that the figures keep them whatever the
# SDC holds.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

read_spef $result/6_final.spef

# ---- parasitics -------------------------------------------------------------
# A driver without loads (the tree's dummy load) has no routed net to annotate.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
# The pins listed must add up to the counts that head the report, so a cut
# report is not read as a clean one.
if {![regexp -line {^Found ([0-9]+) unannotated drivers\.$} $annotation -> unannotated]
    || ![regexp -line {^Found ([0-9]+) partially unannotated drivers\.$} $annotation -> partial]} {
    error "no driver counts in report_parasitic_annotation"
}
set listed 0
set bare 0
foreach line [split $annotation "\n"] {
    if {![regexp {^\s+(\S+/\S+)$} $line -> name]} continue
    incr listed
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net eq "" || $net eq "NULL"} continue
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {[llength $loads] || [llength [get_ports -quiet -of_objects $net]]} { incr bare }
}
if {$listed != $unannotated + $partial} {
    error "report_parasitic_annotation lists $listed drivers, its counts give [expr {$unannotated + $partial}]"
}
puts "unannotated_loaded_drivers = $bare"

# ---- checks -----------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---- figures ----------------------------------------------------------------
# OpenSTA answers about 1e39 when no path is constrained.
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "worst slack $slack: no constrained path"
    }
}
puts [format "%s_setup_slack_ns = %.4f" $corner $setup]
puts [format "%s_hold_slack_ns = %.4f" $corner $hold]
