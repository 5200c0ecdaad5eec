Column operating point does not converge
========================================

Seen in the first mac testbench at tt: gmin stepping and source stepping
both failed, and then the transient operating point stopped with
'timestep too small'.

Cause: the column holds 24 bitcells, 24 read-sense latches, the SR latch of
the comparator and the non-overlap loop, all at once, behind cosimulation
bridges whose outputs are undefined before the controller has been reset.

Fix: the testbench ramps every supply, reference and the bias current from
zero between 0.5 and 2.5 ns. The operating point is then the unpowered
circuit, which converges at once, and every latch powers up before the
reset that defines it.
