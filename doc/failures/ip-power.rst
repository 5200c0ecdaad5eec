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
   rising edge that ends a reset cycle): the column drew 0.462 mW at tt, but
   every code read up to 2 LSB high (op 3 read 6 for 4), so the mac row
   failed. The stacker's refill current through VCM's 100 Ohm then flows
   while the comparator auto-zeroes and not while it decides, which is the
   likely cause; not isolated. Not kept.
3. The pump clocked after every rising edge, and after the falling edges too
   while the column's reset is high, so that it starts at the full rate and
   refills 17 times an operation: the column drew 0.578 mW at tt, and start-up
   (12.5 mV at ss_cold) and the oxide row (1.32 V at ff_hot) held; but
   operation 3 read 2 for 4. The same with the roles of the edges swapped:
   0.578 mW, and operations 6 and 7 read 2 LSB high. Each transfer carries
   twice the charge, and the column's offset moves with where VCM's steps
   fall against the hold and latch edges. Not kept.
4. A smaller stacker. The startup testbench at tt, with the drivers moved to
   a supply of their own in a copy of the deck, showed where the rail's
   power goes: the stacker drew 229 uA from VDDD, the six line drivers 40 uA,
   and the drivers took 43 uA from VBST, of which 1.4 to 2.3 uA each is
   the static current of their cascode bias (an operating point of one
   driver). So the stacker's own switch and kick drive costs about 0.27 mW
   to deliver about 0.06 mW. Its five switches and two kick capacitors were
   scaled in a copy of the netlist (the flying capacitors and the reservoir
   kept), with the startup testbench at tt, ss_cold and ff_hot:

   ========================  =========  =========  ==============  ==============
   Switches and kicks        VDDD, tt   VBST, tt   Start, ss_cold  VBST, ss_cold
   ========================  =========  =========  ==============  ==============
   as drawn                  269 uA     1.348 V    12.4 mV         1.341 V
   0.7                       227 uA     1.346 V    23.5 mV         1.334 V
   0.5                       199 uA     1.340 V    51.4 mV         1.313 V
   0.5, logic one size down  178 uA     1.340 V    50.2 mV         1.314 V
   ========================  =========  =========  ==============  ==============

   VDDD is the testbench's whole VDDD, drivers and clock buffer included.

   Start-up at ss_cold (at most 20 mV) bounds the scaling. At 0.8 it was
   17.8 mV, for 27 uA less from VDDD at tt. A reservoir of 7.2 pF instead of
   9.6 pF brought the 0.7 rail back to 12.0 mV, but its droop for four lines
   rising at once grew from 41.0 to 53.9 mV at ff_hot, over the rail's 50 mV
   budget (Boosted gate rail). Precharging VBST to VDDD instead of VREFP
   before the pump runs brought the 0.7 rail with its 9.6 pF to 16.5 mV at
   ss_cold, and with it the mac testbench read every code within 1 LSB at
   all five corners, with the column at 0.630 mW and the IP at 1.223 mW at
   tt. But the oxide testbench then put 1.341 V on the start switch of the
   VCM switch gate at fs_hot (1.349 V with the rail as drawn and the
   precharge alone), against 1.32 V: that gate dips about 20 mV below
   ground. Not kept. The smaller switches also moved VCM less: 13.5 mV over
   an operation at 0.5 against 21.1 mV as drawn, at tt.

Open
----

The IP stays over its budget, and the power row is in signoff/pending. The
largest single part is the stacker's own switching, about 0.27 mW of the
column's 0.70 mW at tt. Its switches are sized for VBST's load at ss_cold,
so a smaller stacker needs a smaller load first: with the bias NMOS of the
drivers' cascodes 20 um long instead of 10 um, the startup testbench at tt
drew 8.8 uA less from VREFP and VBST rose by 5 mV (a copy of the netlist,
not kept; start-up at ss_cold 12.8 mV). A pump that runs at full strength
only while the column's reset line is high would start as fast as now, but
in operation VBST would sit at the weaker pump's level, 1.313 V at ss_cold
for switches of half the size against 1.341 V as drawn; it was not tried.
The Liberty estimate (``make ctrl-power``) puts half of the controller's
power in its flip-flops and a third in the clock tree, and the rising-edge
outputs, which leave 0.07 ns of setup slack at the slow corner, rule out
smaller clock buffers. With the host idle after reset the routed controller
on transistors drew 0.100 mW (a 60 ns run of the power deck with its host
inputs tied low), so about 0.47 mW follows the operations.
