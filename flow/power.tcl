# Power estimate of the routed controller at the typical Liberty corner, with
# the switching activity of a simulation (POWER_VCD, scope POWER_SCOPE) and
# the extracted parasitics. It is a Liberty estimate, not a transistor-level
# figure.
foreach library $::env(TYP_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)

set report $::env(POWER_REPORT)
report_activity_annotation > $report
report_power -digits 6 >> $report

# by kind of cell: flip-flops, clock gates, clock tree buffers (the flow's
# clock tree or the controller's drawn one), the rest
report_power -instances [get_cells *] -digits 6 > $report.instances
set totals [dict create flip-flops 0.0 clock-gates 0.0 clock-tree 0.0 logic 0.0]
set counts [dict create flip-flops 0 clock-gates 0 clock-tree 0 logic 0]
set handle [open $report.instances]
foreach line [split [read $handle] "\n"] {
    if {[llength $line] != 5 || ![string is double -strict [lindex $line 3]]} {
        continue
    }
    set name [lindex $line 4]
    set cell [get_property [get_cells $name] ref_name]
    if {[string match sg13g2_dfrbp* $cell]} {
        set kind flip-flops
    } elseif {[string match sg13g2_lgcp* $cell]} {
        set kind clock-gates
    } elseif {[regexp {^(clkbuf|clkload|delaybuf|clk_root_)|_(leaf|trunk)(_[0-9]+)?$|_trunk_buf$} $name]} {
        set kind clock-tree
    } else {
        set kind logic
    }
    dict set totals $kind [expr {[dict get $totals $kind] + [lindex $line 3]}]
    if {[lindex $line 3] > 0} {
        dict incr counts $kind
    }
}
close $handle
set handle [open $report a]
dict for {kind total} $totals {
    puts $handle [format "kind %-11s %4d cells %9.2f uW" $kind [dict get $counts $kind] [expr {1e6 * $total}]]
}
close $handle
