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

4. The latch clock gated in the column from its own clk input
   (``sg13g2_nor2b_1`` with the controller's registered ``search``, then the
   latch buffer), so that the loop starts at the clock's fall at the column
   and no longer passes the controller's clock tree, its clock gate and its
   port buffer (0.86 ns), while the register's clock tree delay still counts
   for it. The decision path then met with 0.139 ns at the slow corner.
   The falling-edge outputs (xbit, column) had been held to 1.0 ns before
   the next rising edge, a figure taken over from the host ports; they need
   only pass a kit buffer and the unit's enable gates before the charge
   phase ends its 0.5 ns hold pulse, and are now held to 0.5 ns, with
   0.16 ns left.

Fix: attempt 4. The cycle table is unchanged. The column testbenches gave the
same codes with the gate in the column.
