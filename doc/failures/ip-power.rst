The column with its controller draws more than 1 mW
===================================================

The specification bounds the power of the IP at typical, and the controller
is part of the IP. The power row summed only the column's supplies and
references, while the controller ran as RTL in cosimulation, so its power
was never simulated.

Symptom
-------

With the controller synthesized onto the kit's cells and simulated on their
transistors with the host sequence of the mac testbench, it drew 0.78 mW
from its supply and 0.18 mW in the buffer that drove its 119 clock pins, at
tt and 250 MHz, against 0.66 mW for the column: about 1.6 mW for the IP.

Cause
-----

Every flip-flop was clocked at every edge, and 72 of them hold the write
word, its complement and the activation bits, which change once an
operation. The column's own 0.70 mW (mac testbench at tt, commit 65fad72)
is mostly VDDD (0.38 mW: the boosted rail's stacker, which transfers after
both clock edges, and the line drivers) and VDDA (0.16 mW, most of it the
comparator).

Measurement
-----------

The power row now adds the routed controller on transistors
(``benches/controller_power.sp``, run by ``measure/mac.py`` after the mac
testbench at tt; doc/controller.rst, "Power"). Eight operations take
86 minutes of CPU time, so the row simulates the first two.

Attempts
--------

1. Clock gating with the kit's integrated clock gate, eleven gates, and the
   clock tree drawn in the RTL (note "Gated clocks make the column outputs
   late"). The routed controller on transistors, over the eight operations
   of the mac testbench with that testbench's decisions (commit 65fad72's
   column), drew 0.569 mW from its supply and 0.013 mW in its clock input
   buffer; with the column's 0.698 mW, 1.280 mW. Kept.
2. Boosted rail refilled only in cycles 0 to 7 (a transfer after each
   falling edge while reset, charge or share is high, and one after the
   rising edge that ends a reset cycle; branch issue20-rail): the column
   drew 0.462 mW at tt, but every code read up to 2 LSB high (op 3 read 6
   for 4), so the mac row failed. The stacker's refill current through
   VCM's 100 Ohm then flows while the comparator auto-zeroes and not while
   it decides, which is the likely cause; not isolated. Not kept.
3. The pump clocked after every rising edge, and after the falling edges
   too while the column's reset is high, so that it starts at the full
   rate and refills 17 times an operation (branch issue20-rail-rising):
   the column drew 0.578 mW at tt, and start-up (12.5 mV at ss_cold) and
   the oxide row (1.32 V at ff_hot) held; but operation 3 read 2 for 4.
   The same with the roles of the edges swapped (branch
   issue20-rail-falling): 0.578 mW, and operations 6 and 7 read 2 LSB
   high. Each transfer carries twice the charge, and the column's offset
   moves with where VCM's steps fall against the hold and latch edges.
   Not kept.

Open
----

The IP stays over its budget, and the power row is in signoff/pending. The
Liberty estimate (``make ctrl-power``) puts half of the controller's power
in its flip-flops and a third in the clock tree, where the two root buffers
and the eleven gates toggle at every edge. With the host idle after reset,
the routed controller on transistors drew 0.100 mW (a 60 ns run of the
power deck with its host inputs tied low), so about 0.47 mW follows the
operations. A refill that keeps VCM's steps where they were, or a
controller with fewer gated groups and smaller clock buffers, are the next
steps; neither was tried.
