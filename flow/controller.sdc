current_design controller

set clk_period 4.0
# Beyond the latch port the column adds its latch buffer (sg13g2_buf_4 into
# the comparator, 20 fF), the comparator's slowest extracted decision
# (ss_cold) and its decision buffer (sg13g2_buf_1, 8 fF). The buffers are
# taken from the slow Liberty and hold at the fast corner too.
set latch_buffer_delay 0.18
set comparator_delay 0.961
set decision_buffer_delay 0.15
# kit buffer and readout DAC before the latch fires
set dac_settling 1.0
set host_delay 1.0
set host_hold 0.1
# a kit buffer's input and its wire
set column_load 0.015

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
set rising_outputs [get_ports {reset read charge share autozero dummy dac[*] xsign[*] wwl wbl[*] wblb[*]}]
set falling_outputs [get_ports {xbit[*] column}]

# host side
set_input_delay -clock clk -max $host_delay $host_inputs
set_input_delay -clock clk -min $host_hold $host_inputs
set_output_delay -clock clk -max $host_delay $host_outputs
set_output_delay -clock clk -min [expr {-$host_hold}] $host_outputs

# Outputs launched on the rising edge must settle at the column, DAC
# included, before the latch clock leaves its port; the latch clock itself
# is propagated through the clock gate, so its output delay is the flow's.
set_output_delay -clock clk -reference_pin [get_ports latch] -max $dac_settling $rising_outputs
set_output_delay -clock clk -reference_pin [get_ports latch] -min [expr {-$comparator_delay}] $rising_outputs

# activation bits and the column switch move on the falling edge and must
# settle before the next charge or latch edge
set_output_delay -clock clk -max $host_delay $falling_outputs
set_output_delay -clock clk -min 0 $falling_outputs

# the decision counts from the latch clock at its port
set_input_delay -clock clk -reference_pin [get_ports latch] \
    -max [expr {$latch_buffer_delay + $comparator_delay + $decision_buffer_delay}] [get_ports decision]
set_input_delay -clock clk -reference_pin [get_ports latch] -min 0 [get_ports decision]
