Systematic latch offset from the SR latch load
==============================================

Seen in the offset testbench: a 14 mV systematic offset of the latch, which
depended on the previous decision and so acted as hysteresis.

Cause: the NAND SR latch loaded the two regeneration nodes of the
StrongARM latch unequally, depending on its state.

Fix: each regeneration node drives its own two-inverter buffer, and the
buffers drive the SR latch.
