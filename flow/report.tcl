# one corner loaded at a time, as sign-off times them
set corner $::env(FLOW_CORNER)
set report $::env(FLOW_REPORT)

proc section {name} {
    set handle [open $::report a]
    puts $handle "section $name"
    close $handle
}

foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

file delete -force $report
section "corner $corner"
section "slack"
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
write_sdc $report.sdc

# The worst register-to-register paths, reported again with the derate
# taken out, show the derate applied to every delay of the path.
set registers_from [all_registers -clock_pins]
set registers_to [all_registers -data_pins]
foreach delay {max min} {
    set path [lindex [find_timing_paths -path_delay $delay -from $registers_from -to $registers_to] 0]
    set path_start($delay) [get_property $path startpoint]
    set path_end($delay) [get_property $path endpoint]
    section "derated $delay"
    report_checks -path_delay $delay -from $path_start($delay) -to $path_end($delay) -digits 6 >> $report
}
set_timing_derate -early 1.0
set_timing_derate -late 1.0
foreach delay {max min} {
    section "plain $delay"
    report_checks -path_delay $delay -from $path_start($delay) -to $path_end($delay) -digits 6 >> $report
}
section "end"

# for reading, with the derate back
source $::env(CONTROLLER_SDC)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $report.setup
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 > $report.hold
check_setup -verbose > $report.check
