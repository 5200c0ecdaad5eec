Controller clocked twice an edge in cosimulation
================================================

Seen in the first d_cosim run: the controller ran at twice the clock rate.

Cause: an adc_bridge reads an input between its 0.4 and 0.6 vddd thresholds
as unknown, so each clock edge reached Icarus as 0 to x to 1, which Verilog
counts as two rising edges.

Fix: the testbench driver keeps clock and reset at their last known level.
The comparator decision is passed on raw, so that an unsettled decision
still reaches the controller as unknown and raises undecided.
