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
Near VBST = VREFP the NMOS switch to VCM is barely on at ss_cold, so that PMOS
alone takes the bottom plate to VCM and sets how fast the rail starts. It is
twice as wide as the other switches' share would give it, and they are sized
for the rail in operation, where VBST gives the NMOS its drive.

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
PMOS diode below VBST (0.87 V at ss_cold with VBST at 1.33 V, 1.12 V at ff_hot
with VBST at 1.34 V, operating points of one driver), so that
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
     - 1.0 V reference, 90 uA average at ss_cold in the startup testbench
   * - vcm
     - input
     - 0.6 V reference, sinks 56 uA average at ss_cold in the startup testbench
   * - vrefn
     - input
     - 0.2 V reference, gate of the two start cascodes
   * - vbst
     - output
     - boosted rail, 1.331 V at ss_cold in the startup testbench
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
     - 25/0.13 um NMOS, kick 6.4 um
     - 0.75 V of drive once the pump runs; half the width of full settling
       within the charge phase
   * - start switch to VCM
     - 40/0.13 um PMOS
     - the only switch to VCM near VBST = VREFP, so it sets the start-up at
       ss_cold
   * - switch to VREFP
     - 30/0.13 um PMOS
     - three eighths of the width that settled the top plate within the
       charge phase at ss_cold; VBST sits 10 mV lower there, and the stacker
       and drivers draw 31 % less from VDDD at tt
   * - lift switch
     - 15/0.13 um PMOS
     - bottom plate to VREFP, halved with the others
   * - output switch
     - 24/0.13 um PMOS, kick 7.9 um
     - about 0.7 V of drive at ss_cold; the kick is held to 0.65 VDDD for the
       oxide at ff_hot
   * - switch drivers
     - inv_2, buf_2, nand2_1 and inv_1; nor2_2 for the start switch
     - one size below those of the full-size switches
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
   * - driver cascode bleed
     - 0.15/40 um NMOS
     - the driver draws 0.7 uA from VBST at tt with its line low, 2.3 uA with a
       10 um bleed (operating points)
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
15,200 um2 and each driver's 309 um2.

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

.. list-table:: startup, 28 cycles stated, commit c31e76a
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - VBST error after 28 cycles (limit 20 mV at ss_cold)
     - 17.0 mV
     - 2.6 mV
     - 0.6 mV
   * - cycles until every cycle stays within 20 mV
     - 27
     - 18
     - 14
   * - VBST at the enable
     - 0.982 V
     - 0.973 V
     - 0.977 V
   * - VBST, mean over an operation
     - 1.331 V
     - 1.345 V
     - 1.344 V
   * - droop for four lines rising at once (budget 50 mV)
     - 27.2 mV
     - 34.1 mV
     - 43.5 mV
   * - droop left one cycle later
     - 13.3 mV
     - 16.0 mV
     - 18.7 mV
   * - VCM movement within 0.25 ns of a clock edge
     - 1.9 mV
     - 1.1 mV
     - 1.7 mV
   * - VCM movement over an operation
     - 9.1 mV
     - 10.3 mV
     - 13.3 mV
   * - current from VREFP
     - 90 uA
     - 92 uA
     - 105 uA
   * - current into VCM
     - 56 uA
     - 56 uA
     - 62 uA
   * - current from VDDD, stacker and six drivers
     - 161 uA
     - 186 uA
     - 220 uA

With the switches at their former size (commit 1f5a91f) the same testbench
read 12.4 mV at ss_cold, and 269 uA from VDDD, 116 uA from VREFP and 73 uA
into VCM at tt.

The line drivers now draw part of each rising edge from VDDD through the
pull-up of the output NMOS pair, so VBST carries less of the line charge than
before that change (13.3 mV error and 32.4 mV droop at ss_cold at commit
9249fb0).

VCM in these figures is the pin behind its 100 Ohm source with nothing else
on it, so the transfers show in full. The line switches sit at a separate
0.6 V source, so their gate charge is not counted.

.. list-table:: oxide, ff_hot, commit c31e76a
   :header-rows: 1

   * - Figure
     - Value
   * - largest terminal voltage of a device on or driving a boosted node (limit 1.32 V)
     - 1.3200 V, MN9 gate-drain of the column driver
   * - largest terminal voltage of any device, standard cells included
     - 1.526 V, inside a kit and3 cell of the stacker
   * - VBST maximum over power-up with VCM 10 ns late, and one operation (limit 1.52 V)
     - 1.388 V
   * - enable, and VCM then
     - 25.7 ns, 0.603 V

MN9 holds VDDD on its gate, so at ff_hot it reads exactly the limit while
its line is at 0 V, and the figure meets the row only because no line goes
below ground (the lowest is 0.016 mV below, while another driver switches).
Logic on VDDD rings past both rails, which the all-device figure shows. A device counts as on or
driving a boosted node when a terminal lies on a net reached from VBST through
device channels, where the walk stops at supplies and references and at the
far side of an NMOS cascode or clamp (``measure/oxide.py``).

The driver alone, with VBST at 1.335 V behind 10 Ohm, eight switch gates and
8 fF on its line and an input with 100 ps edges through 50 Ohm, rises in 128
ps and falls in 121 ps (10 to 90 %) at ss_cold, 176 and 196 ps after its
input. Its sense output follows 1.37 ns after a rising input and 450 ps after
a falling one, and the driver takes 97 fC from VBST a full cycle (scratch
testbench, with the 10 um bleed of commit 1f5a91f; the 40 um bleed draws
about 6 fC less a 4 ns cycle).
