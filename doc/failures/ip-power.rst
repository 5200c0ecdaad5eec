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

5. A smaller stacker with a wider start switch. At ss_cold the NMOS switch
   to VCM, gated from VBST, is barely on while VBST is still near VREFP, so
   the pump starts on the PMOS in parallel with it alone; attempt 4 scaled
   that PMOS with the other switches. In copies of the netlist, startup
   testbench (``signoff sim``), with the drivers' cascode bleed 20 um long
   except in the first row:

   ====================================================  ==============  ==============  =========
   Stacker                                               Start, ss_cold  VBST, ss_cold   VDDD, tt
   ====================================================  ==============  ==============  =========
   as drawn before                                       12.4 mV         1.341 V         269 uA
   0.7, reservoir 8.4 pF                                 19.6 mV         1.340 V         226 uA
   0.7, reservoir 8.4 pF, start PMOS kept at 20 um       13.5 mV         1.341 V
   0.6, start PMOS 40 um                                 12.2 mV         1.337 V         225 uA
   0.5, start PMOS 40 um                                 14.9 mV         1.332 V         211 uA
   0.5, start PMOS 40 um, logic one size down            16.1 mV         1.329 V         195 uA
   0.4, start PMOS 40 um                                 18.6 mV         1.324 V
   ====================================================  ==============  ==============  =========

   Kept (commits 545c367, f38c5b5 and c31e76a): switches and kicks at half
   size, the refill switch at 30 um and the output switch at 24 um with its
   kick scaled alike, the start PMOS at 40 um, the switch logic one size
   down, 5 um fingers, and a 40 um bleed, which took 4.3 uA from VREFP at tt
   and raised VBST by 3 mV. The startup testbench on that netlist reads
   17.0 mV at ss_cold (at most 20), 186 uA from VDDD and 92 uA from VREFP at
   tt, and a droop of 43.5 mV at ff_hot (budget 50 mV); the oxide testbench
   reads 1.32 V at ff_hot, as before. A run of ``signoff run
   signoff/column.toml`` on commit 545c367 (half-size switches, 20 um bleed,
   the controller as before) met every row that was met before, at every
   corner, with the column at 0.581 mW against 0.699 mW at tt; of the open
   rows settle_residual read 0.081 LSB (0.080 before), settle_zero_offset
   -0.37 LSB (-0.52) and hold_leakage 0.255 LSB (0.233). Before that,
   precharging VBST to VDDD with a cascode on the start switch of the VCM
   switch gate was tried: 18.5 mV at ss_cold with the 0.7 stacker, but the
   oxide testbench read 1.336 V at ff_hot, because with the pump off the
   start switches hold their gates at 0 V against a VBST precharged to
   1.32 V. Not kept.
6. A lighter controller. Its transistor-level power deck was split by cell
   (a 0 V source on each cell's supply, one operation): 219 uW in the 117
   flip-flops, 147 uW in 18 sg13g2_buf_8 of the drawn clock tree, 81 uW in
   the 11 clock gates, of 597 uW. The 48 bitline registers became a 24-bit
   word register clocked once a write, with each bitline a gate of the word
   and ``writing``; the gates of at most eight registers drive them without
   a leaf buffer; the roots became sg13g2_buf_2 and sg13g2_buf_1;
   ``cycle[0]`` lost its gate; and the activation signs and the bitlines,
   which the column uses a cycle later, may reach it a cycle less 1.0 ns
   after their edge (``flow/controller.sdc``; the recovery testbench now
   delivers them that late). Two operations by hand, replaying the decisions
   of a mac run of commit ba9668f: 0.4135 mW from the controller's supply
   and 0.0075 mW in its clock input buffer, against 0.581 and 0.013 mW
   (commit 88bc50e). Setup slack 0.069 ns at the slow corner, hold 0.101 ns
   at the fast corner. Kept. Computing each register's next value from the
   cycle it ends, to cut the fanout of ``cycle[0]``, lowered the Liberty
   estimate by 4 uW only and was not kept.

Fix
---

Attempts 1, 5 and 6 together. The mac testbench at tt (``signoff sim
signoff/column.toml mac --corner tt``, commit c31e76a) read every code within
1 LSB, with the column at 0.559 mW (VDDD 0.277, VDDA 0.165, VREFP 0.086,
VCM 0.028 and VREFN 0.003 mW) and the routed controller at 0.421 mW (0.4135
from its supply, 0.0075 in its clock input buffer): 0.980 mW against 1 mW.
The CI run of commit 5e46dbf gave the same 0.980 mW. The margin is 20 uW,
and the start-up of the boosted rail at ss_cold keeps 3 mV of its 20 mV.

In that CI run the mac testbench at ff_hot read operation 6 as 41 for 39,
the 2 LSB that the row for every corner allows, where commit 545c367 read
40. With the refill switch at 40 um and the output switch at 30 um (the
netlist of f38c5b5, ``signoff sim`` at ff_hot) it read 63, 0, 31, 3, 41, 24,
40 and 28, within 1 LSB, so the last cut of those two switches (about
14 uW at tt) moved the codes at ff_hot. Why was not isolated; a refill of
VREFP that lasts longer into the cycle is the likely cause.
