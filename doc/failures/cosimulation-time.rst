Column testbench too slow, and cosimulation time reversal
=========================================================

Seen in the mac testbench at tt: the eight operations had not finished
after 20 minutes of CPU time, against a budget of 12.

Cause: ngspice lowers trtol to 1 whenever XSPICE devices are present, and
the testbench ran with reltol = 1e-4 and a maximum step of 0.1 ns, so it
took a step of at most 0.1 ns through the whole 537 ns. With the default
reltol and a 0.5 ns maximum step one operation took 98 s, but the Icarus
shim then reported 'time reversal' at some clock edges: a rejected ngspice
step had left Icarus about 2 ps ahead, more than the 1 ps tick of the
driver's timescale.

Fix: xtrtol = 7 in the testbench, the default reltol for the column
configuration, a 0.5 ns maximum step, and a 10 ps precision in the
driver's timescale, so that the shim's tick covers the few picoseconds
that a rejected step leaves.
