Boosted gate rail
=================

The NMOS switches that work near VCM (hold, share, reset and column, and the
antiphase dummies) are gated between 0 V and VBST, nominally
2 VREFP - VCM = 1.4 V. VBST is made by a switched-capacitor stacker
(``xschem/boost_rail.sch``), and each boosted line has its own driver
(``xschem/boost_driver.sch``) that shifts a VDDD logic input to a 0 to VBST
line.

Stacker
-------

Two 4 pF flying capacitors work in antiphase, so one of them transfers charge
every half clock period. In its charge phase a capacitor's top plate is tied
to VREFP and its bottom plate to VCM. In its lift phase the bottom plate is
tied to VREFP and the top plate to VBST, which a 9.6 pF reservoir holds. Both
phases are taken from the clock after a delay cell, so each transfer starts
about 0.5 ns after a clock edge, and a cross-coupled pair of NOR gates keeps
a gap of about 0.2 ns between them. The switch to VREFP closes one buffer
delay after the switch to VCM, so that its gate is never low while the top
plate is still at VBST.

The switch to VCM is an NMOS gated at VBST, and the output switch is a PMOS
whose gate falls from VBST by about 0.65 VDDD. Both gates are driven from
VDDD logic through their own kick capacitors and are restored to VBST, while
the other capacitor lifts, by a 0.5 um PMOS gated from the other output
switch gate. VBST therefore supplies only their leakage. Until the pump is
enabled, a start switch holds each output switch gate at VBST. It reaches the
gate through a PMOS cascode at VREFN, because in the first pump cycles VBST is
still near VREFP and at 1.32 V the kick takes the gate below ground. The
switches to VREFP and a PMOS in parallel with the switch to VCM are on plain
VDDD logic, and the PMOS lets the pump start while VBST is still at VREFP.

VREFP and VCM enter through their own branch of 10 Ohm and 2.4 pF. An
inverter powered from the filtered VREFP detects VCM, and after a delay of
about 10 ns it enables the pump. Until then both capacitors stay in their
charge phase with both output switches off, and a 40 um PMOS holds VBST at
VREFP. VBST therefore never follows 2 VREFP - VCM while VCM is missing.

The kicked gates are dynamic, so the clock must run whenever the pump is
enabled. A clock stopped for microseconds lets a kicked-low gate drift up to
VBST, and the next kick would then lift it above VBST.

Line driver
-----------

The driver is a cross-coupled PMOS level shifter on VBST with PMOS and NMOS
cascodes. The PMOS cascodes take VREFN through 21 kOhm with 0.22 pF to ground
in each driver, so that the kick of one driver's rising line reaches neither
VREFN nor the lines of the other drivers. Kick capacitors from the input inverters move the
latch nodes in the input edge, because a plain cascoded latch does not flip
at ss_cold (see the failure notes). The NMOS cascodes are gated from a bias one
PMOS diode below VBST (about 0.90 V at ss_cold and 1.12 V at ff_hot), so that
a foot node that dips below ground as the input falls does not place more
than 1.32 V on the cascode. A 1 um PMOS mirrored from that bias lifts the
latch node gate_b to its cascode floor after power-up. An NMOS from VDDD,
gated by the input, lifts the node between the output NMOS pair as the input
rises, before the lower NMOS turns off. Without it the gate charge of that
NMOS pulls the line about 20 mV below ground at the start of each rising edge.
The sense output is the line clamped to VDDD and restored by two inverters. It
is used as feedback by the non-overlap generator.

Ports
-----

.. list-table:: boost_rail
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - column clock after the kit buffer, VDDD levels
   * - vrefp
     - input
     - 1.0 V reference, 84 uA average at ss_cold for 25 uA of load
   * - vcm
     - input
     - 0.6 V reference, sinks 59 uA average at ss_cold for 25 uA of load
   * - vrefn
     - input
     - 0.2 V reference, gate of the two start cascodes
   * - vbst
     - output
     - boosted rail, 1.36 V at ss_cold for 25 uA of load
   * - vdda
     - supply
     - not used by the stacker
   * - vddd, vss
     - supply
     - logic supply, 1.08 to 1.32 V

.. list-table:: boost_driver
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - VDDD logic, high turns the line on
   * - out
     - output
     - boosted line, 0 to VBST
   * - sense
     - output
     - the line at VDDD levels, for the non-overlap feedback
   * - vbst
     - supply
     - boosted rail
   * - vrefn
     - input
     - gate of the PMOS cascodes, through the driver's own filter
   * - vdda
     - supply
     - not used since the NMOS cascodes have their own bias
   * - vddd, vss
     - supply
     - logic supply

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - flying capacitors
     - 2 x 4 pF (52 um)
     - about 75 fC a transfer for 19 mV; 5 pF raised VBST by under 1 mV
   * - reservoir
     - 9.6 pF (80 um)
     - four line edges at once take up to 450 fC at ff_hot
   * - switch to VCM
     - 50/0.13 um NMOS, kick 9 um
     - settles the bottom plate within the charge phase with 0.75 V of drive
   * - switch to VREFP
     - 80/0.13 um PMOS
     - settles the top plate within the charge phase at ss_cold
   * - lift switch
     - 30/0.13 um PMOS
     - bottom plate to VREFP within the lift phase
   * - output switch
     - 60/0.13 um PMOS, kick 12.5 um
     - about 0.7 V of drive at ss_cold; the kick is held to 0.65 VDDD for the
       oxide at ff_hot
   * - precharge
     - 40/0.13 um PMOS
     - VBST at VREFP within the start delay
   * - driver output stage
     - 16 um PMOS, 9 um NMOS pair
     - line edges near 100 ps at ss_cold into eight switch gates and 8 fF
   * - driver kick capacitors
     - 7.5 um on gate_a, 3 um on gate_b
     - gate_a carries the output PMOS; a larger kick on gate_b takes it below
       0.1 V at ff_hot
   * - driver pull-up of the output NMOS pair's middle node
     - 1/0.13 um NMOS
     - 0.5 um leaves a dip of 2.5 mV and 0.8 um a falling-edge tail of 0.1 mV
       at ff_hot
   * - driver VREFN filter
     - 21 kOhm (rhigh 0.5/7 um), 0.22 pF (12 um)
     - holds its copy of VREFN within about 90 mV of the driver's own kick
   * - driver sense pull-down
     - 0.4/0.13 um NMOS
     - starts the next phase 40 ps sooner at ss_cold, making up for the load
       of the pull-up on the input
   * - start cascode
     - 0.5/0.13 um PMOS
     - keeps the start switch's drain above 0.65 V while the kicked gate goes
       below ground

Every MOS wider than 5 um is drawn with fingers of 5 um or less. The stacker
holds 103 transistors (its standard cells counted) and each driver 26, so the
rail with six drivers holds 259. The stacker's MIM capacitors cover about
15,500 um2 and each driver's 309 um2.

Results
-------

Figures are from the schematic. The start-up and oxide testbenches are run by
``signoff sim signoff/column.toml BENCH --corner CORNER --out DIR -j 1`` with
one thread. The start-up testbench toggles six lines as in an operation
(reset, a hold pulse and its antiphase, share, column and its antiphase) plus
four lines rising at once in cycle 12, about 19 full line cycles an operation,
which is heavier than the 12 of the column. Its error compares the mean of
VBST over the stated cycle with the same cycle one operation later, so that
the line activity is the same in both.

.. list-table:: startup, 28 cycles stated, commit 1f5a91f
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - VBST error after 28 cycles (limit 20 mV at ss_cold)
     - 12.4 mV
     - 1.0 mV
     - 0.2 mV
   * - cycles until every cycle stays within 20 mV
     - 26
     - 16
     - 12
   * - VBST at the enable
     - 0.981 V
     - 0.974 V
     - 0.977 V
   * - VBST, mean over an operation
     - 1.341 V
     - 1.348 V
     - 1.346 V
   * - droop for four lines rising at once (budget 50 mV)
     - 28.2 mV
     - 32.7 mV
     - 41.0 mV
   * - droop left one cycle later
     - 11.3 mV
     - 12.9 mV
     - 13.8 mV
   * - VCM movement within 0.25 ns of a clock edge
     - 5.6 mV
     - 1.7 mV
     - 3.4 mV
   * - VCM movement over an operation
     - 16.7 mV
     - 21.1 mV
     - 25.9 mV
   * - current from VREFP
     - 108 uA
     - 116 uA
     - 133 uA
   * - current into VCM
     - 70 uA
     - 73 uA
     - 81 uA
   * - current from VDDD, stacker and six drivers
     - 234 uA
     - 269 uA
     - 317 uA
   * - time of the run
     - 93 s
     - 86 s
     - 91 s

The line drivers now draw part of each rising edge from VDDD through the
pull-up of the output NMOS pair, so VBST carries less of the line charge than
before that change (13.3 mV error and 32.4 mV droop at ss_cold at commit
9249fb0).

VCM in these figures is the pin behind its 100 Ohm source with nothing else
on it, so the transfers show in full. The line switches sit at a separate
0.6 V source, so their gate charge is not counted.

.. list-table:: oxide, ff_hot, commit 1f5a91f
   :header-rows: 1

   * - Figure
     - Value
   * - largest terminal voltage of a device on or driving a boosted node (limit 1.32 V)
     - 1.3200 V, MN9 gate-drain of the column driver
   * - largest terminal voltage of any device, standard cells included
     - 1.518 V, inside the kit delay cell of the stacker
   * - VBST maximum over power-up with VCM 10 ns late, and one operation (limit 1.52 V)
     - 1.388 V
   * - enable, and VCM then
     - 25.7 ns, 0.601 V
   * - time of the run
     - 169 s

MN9 holds VDDD on its gate, so at ff_hot it reads exactly the limit while
its line is at 0 V, and the figure meets the row only because no line goes
below ground (the lowest is 0.02 mV below, while another driver switches).
Logic on VDDD rings past both rails, which the all-device figure shows. A device counts as on or
driving a boosted node when a terminal lies on a net reached from VBST through
device channels, where the walk stops at supplies and references and at the
far side of an NMOS cascode or clamp (``measure/oxide.py``).

A constant load on VBST shows the rail against the column's estimate, 25 uA at
250 MHz with 300 fC drawn at once on a clock edge (scratch testbench, not in
CI):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - VBST
     - 1.360 V
     - 1.367 V
     - 1.371 V
   * - droop for 300 fC
     - 29.8 mV
     - 29.7 mV
     - 31.5 mV

The driver alone, with VBST at 1.335 V behind 10 Ohm, eight switch gates and
8 fF on its line and an input with 100 ps edges through 50 Ohm, rises in 128
ps and falls in 121 ps (10 to 90 %) at ss_cold, 176 and 196 ps after its
input. Its sense output follows 1.37 ns after a rising input and 450 ps after
a falling one, and the driver takes 97 fC from VBST a full cycle (scratch
testbench).
