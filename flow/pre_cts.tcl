# Clock tree synthesis leaves the controller's drawn clock tree as it is: the
# clock input, the root buffers' nets, the gated clocks and the leaves.
set_cts_config -skip_nets [get_nets {clk clk_root_* *_clk *_clk[*] *_gclk}]
