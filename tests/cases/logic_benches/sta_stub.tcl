# ============================================================================
# sta_stub.tcl  OpenSTA stand-in that answers from crafted reports
# ============================================================================
# Called as sta -no_init -no_splash -exit SCRIPT. Reports come from the
# folder in STUB_REPORTS, or its FLOW_CORNER subfolder when that exists.

set folder $::env(STUB_REPORTS)
if {[info exists ::env(FLOW_CORNER)] && [file isdirectory [file join $folder $::env(FLOW_CORNER)]]} {
    set folder [file join $folder $::env(FLOW_CORNER)]
}

proc crafted {name} {
    set path [file join $::folder $name]
    if {![file exists $path]} { return "" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [string trimright $text "\n"]
}

proc printed {name} {
    set text [crafted $name]
    if {$text ne ""} { puts $text }
}

# ---- design and constraints ---------------------------------------------------
foreach command {read_liberty read_verilog link_design read_sdc set_propagated_clock
                 set_timing_derate read_spef read_vcd} {
    proc $command {args} {}
}
proc all_clocks {} { return clk }

# ---- reports --------------------------------------------------------------------
proc with_output_to_variable {name body} {
    upvar 1 $name text
    set text [uplevel 1 $body]
}
proc report_activity_annotation {args} { return [crafted activity_annotation.txt] }
proc report_power {args} { return [crafted power_report.txt] }
proc report_parasitic_annotation {args} { return [crafted parasitic_annotation.txt] }
proc check_setup {args} { printed check_setup.txt }
proc report_checks {args} { printed report_checks.txt }
proc report_check_types {args} {}

proc worst_slack {which} {
    set slack [crafted slack.txt]
    return [dict get $slack [string trimleft $which -]]
}

# ---- netlist queries, from nets.txt (pin, net, loads, ports) ---------------------
set nets [crafted nets.txt]
proc get_pins {args} {
    if {[lindex $args 0] ne "-quiet"} { return [lindex $args end] }
    set net [lindex $args 2]
    foreach {pin entry} $::nets {
        if {[dict get $entry net] eq $net} { return [dict get $entry loads] }
    }
    return ""
}
proc get_nets {args} {
    set pin [lindex $args end]
    if {[dict exists $::nets $pin]} { return [dict get $::nets $pin net] }
    return ""
}
proc get_ports {args} {
    set net [lindex $args end]
    foreach {pin entry} $::nets {
        if {[dict get $entry net] eq $net} { return [dict get $entry ports] }
    }
    return ""
}

# ---- script -----------------------------------------------------------------------
set script [lindex $argv end]
if {[catch {source $script} message]} {
    puts "Error: [file tail $script], $message"
    exit 1
}
exit 0
