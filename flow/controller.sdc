current_design controller

set clk_period 4.0
# The column gates the latch clock from its clk input with search (sg13g2_nor2b_1)
# and drives the comparator through sg13g2_buf_4 (20 fF). Beyond that come the
# comparator's slowest extracted decision (ss_cold) and its decision buffer
# (sg13g2_buf_1, 8 fF). The cell delays are read from the slow Liberty and hold
# at the fast corner too.
set latch_gate_delay 0.15
set latch_buffer_delay 0.18
set comparator_delay 0.953
set decision_buffer_delay 0.15
set latch_delay [expr {$latch_gate_delay + $latch_buffer_delay}]
# Outputs launched on the rising edge must reach the column within
# column_arrival. The preamplifier clear runs from the step toggle until the
# trial word has moved the column line, and what is left of the half cycle
# before the latch fires is the preamplifier's window, 0.88 ns at ss_cold with
# outputs this late (offset testbench, with the column's clear cells).
set column_arrival 1.0
set host_delay 1.0
set host_hold 0.1
# a kit buffer's input and its wire
set column_load 0.015
# The activation bits act only after the charge phase's 0.5 ns hold pulse, and
# the column switch first counts at the latch a cycle later, so these need
# only pass their kit buffer and the unit's enable gates before the next
# rising edge.
set unit_setup 0.5

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load $column_load [all_outputs]

set host_inputs [get_ports {rst_n start act[*] write write_data[*]}]
set host_outputs [get_ports {code[*] valid undecided write_ready}]
set rising_outputs [get_ports {reset read charge share autozero dummy step dac[*] wwl}]
set slow_rising_outputs [get_ports {xsign[*] wbl[*] wblb[*]}]
set falling_outputs [get_ports {xbit[*] column}]

# host side
set_input_delay -clock clk -max $host_delay $host_inputs
set_input_delay -clock clk -min $host_hold $host_inputs
set_output_delay -clock clk -max $host_delay $host_outputs
set_output_delay -clock clk -min [expr {-$host_hold}] $host_outputs

# Outputs launched on the rising edge hold until the decision is made.
set_output_delay -clock clk -clock_fall -max [expr {$clk_period / 2 - $column_arrival}] $rising_outputs
set_output_delay -clock clk -clock_fall -min [expr {-($latch_delay + $comparator_delay)}] $rising_outputs

# The activation signs move at the edge that takes START and the column first
# uses them a cycle later, when the read brings the weight signs to the
# weight DACs' reference select, and the write bitlines move at least a cycle
# before the word line rises and a cycle after it falls, so these need to
# reach the column only before the next rising edge, less column_arrival for
# its drivers.
set_output_delay -clock clk -max $column_arrival $slow_rising_outputs
# the hold as for the other rising outputs; without -add_delay this delay on
# the falling edge would replace the one above
set_output_delay -clock clk -clock_fall -min -add_delay [expr {-($latch_delay + $comparator_delay)}] $slow_rising_outputs

# search gates the clock in the column, so it must settle before the clock
# falls and stay until the clock has risen again
set_output_delay -clock clk -clock_fall -max [expr {$clk_period / 2 - $column_arrival}] [get_ports search]
set_output_delay -clock clk -clock_fall -min [expr {-$clk_period / 2}] [get_ports search]

# activation bits and the column switch move on the falling edge
set_output_delay -clock clk -max $unit_setup $falling_outputs
set_output_delay -clock clk -min 0 $falling_outputs

# the decision counts from the clock's fall at the column
set_input_delay -clock clk -clock_fall \
    -max [expr {$latch_delay + $comparator_delay + $decision_buffer_delay}] [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]
