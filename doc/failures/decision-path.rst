Decision path misses setup at the slow corner
=============================================

Seen in the flow's timing report at the slow corner (``make flow
FLOW_CORES=1`` at commit 71263ba, ``build/flow/report/slow.rpt``): worst
setup slack -0.502 ns, on every path from ``decision`` into the SAR and code
registers. The fast corner has +0.208 ns on the same paths, and every other
path meets at both corners.

The comparator fires at the falling edge and its decision is registered at
the next rising edge, so the loop has half a cycle, 2.0 ns. At the slow
Liberty corner (1.08 V, 125 C) the worst path spends it as follows:

============================================== ========
Part                                           ns
============================================== ========
clock tree to the latch clock gate             0.47
inverter and clock gate (``sg13g2_lgcp_1``)    0.21
port buffer on ``latch``                       0.18
column: latch buffer, comparator, decision buf 1.29
input pin, buffer and three gates of the SAR   0.55
register setup                                 0.23
clock tree to the register, credited           -0.43
total                                          2.50
============================================== ========

The column's part is the comparator's slowest extracted decision (0.961 ns
at ss_cold) and the two kit buffers on its clock and output, 0.18 and
0.15 ns from the slow Liberty.

Cause: the loop is too long for half a cycle at the slow library corner.
The controller's own part, from the clock gate to the register, is 1.17 ns
with 0.04 ns of tree skew, and the column's 1.29 ns leaves it 0.71 ns.

Attempts:

1. The decision timed from the clock fall with 1.191 ns (the comparator
   and 0.23 ns for the latch clock), on top of the flow's own latch clock
   delay: -0.393 ns.
2. The SAR register rewritten so that the decision passes one multiplexer
   into each register, with the full column part of 1.291 ns: -0.577 ns.
   Synthesis merged the multiplexer into the surrounding logic again, so the
   path had four gates instead of three. Reverted.
3. The landed SAR logic with the full column part: -0.502 ns, the figure
   on the pending list.

Fix, not built: the decision can be registered at the falling edge of the
latch clock, which the SR latch on the comparator output holds, so that the
clock tree and the gate fall out of the loop, which then holds the port
buffer, the column, the input buffer and a setup time (about +0.15 ns at the
slow corner, estimated from the same report). The SAR register then takes the decision one cycle later
and the DAC bits apply the last decision combinationally, and the code is
registered at the end of cycle 15 instead of its start. That changes the
cycle table of the column and needs its own review and a rerun of the
column testbenches.
