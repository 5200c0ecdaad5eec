Model column run starts with the rail at VREFP
==============================================

Seen in the first runs of the model testbench's column deck at tt, with a
reset of two cycles after the supply ramp of the column rig: VBST was still
below 1.04 V at 40 ns. With the supplies and references altered to their
levels from the start, the operating point failed as in the note on the
column operating point (gmin and source stepping, then 'timestep too small').
With uic and an .ic of 1.4 V on VBST alone, VBST started at 0.04 V.

Cause: the rail's precharge PMOS ties VBST to VREFP until its enable rises,
which waits for VCM and a slow delay node, so any VBST set before the
supplies are up is lost, and the start-up from VREFP takes up to 26 cycles.
With uic a cap_cmim takes its initial charge from the inner node behind its
series resistor, which the .ic did not name.

Fix: the deck skips the operating point (uic) with every supply, reference
and the bias current at its level from the start, and sets the rail's
nodes, and the inner node of each of its capacitors, to their levels with
the clock low, together with each line driver's cascode bias and VREFN
filter. VBST then fell to 1.27 V as the driver and rail nodes charged, and
was back at 1.36 V after 30 ns at tt, before the first charge phase. The
reset is that of the write alone. The rail's start-up keeps its own row.
