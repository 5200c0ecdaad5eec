Port delays counted from the wrong latch edge
=============================================

Seen in the first flow run (``make finish`` of the flow on one core, the
constraints before commit 71263ba): clock tree synthesis stopped with
RSZ-0060 (maximum buffer count) after inserting 146 hold buffers, with hold
slack still at -0.92 ns on the outputs timed against the latch clock.

Cause: the outputs and the decision input were constrained with ``-clock
clk -clock_fall -reference_pin [get_ports latch]``. With a reference pin,
OpenSTA takes the edge named by ``-clock_fall`` at that pin, where the clock
is inverted by the gate, so every delay counted from the latch clock's
falling edge at the rising clock edge, half a cycle early. The outputs
then had to hold 0.96 ns past a rising edge at which they change.

Fix: ``-clock clk`` without ``-clock_fall`` on the four constraints that
name the latch port, so that they count from the edge at which the latch
fires. A timing report of the placed design (``report_checks`` to
``charge`` and from ``decision``) showed the rising latch edge at 2 ns
before the flow was run again.

The latch clock has since moved into the column, and the constraints count
from the clock's fall at its own port with ``-clock_fall`` and no reference
pin (note "Decision path misses setup at the slow corner", attempt 4).
