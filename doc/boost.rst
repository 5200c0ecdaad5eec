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
switch gate. VBST therefore supplies only their leakage. The switches to
VREFP and a PMOS in parallel with the switch to VCM are on plain VDDD logic,
and the PMOS lets the pump start while VBST is still at VREFP.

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

The driver is a cross-coupled PMOS level shifter on VBST with PMOS cascodes at
VREFN and NMOS cascodes. Kick capacitors from the input inverters move the
latch nodes in the input edge, because a plain cascoded latch does not flip
at ss_cold (see the failure notes). The NMOS cascodes are gated from a bias one
PMOS diode below VBST (about 0.90 V at ss_cold and 1.12 V at ff_hot), so that
a foot node that dips below ground as the input falls does not place more
than 1.32 V on the cascode. A 1 um PMOS mirrored from that bias lifts the
latch node gate_b to its cascode floor after power-up. The sense output is the
line clamped to VDDD and restored by two inverters. It is used as feedback by
the non-overlap generator.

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
     - 0.2 V reference, not used by the stacker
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
     - gate of the PMOS cascodes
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

Every MOS wider than 5 um is drawn with fingers of 5 um or less. The stacker
holds 101 transistors (its standard cells counted) and each driver 25, so the
rail with six drivers holds 251. The stacker's MIM capacitors cover about
15,500 um2 and each driver's 165 um2.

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

.. list-table:: startup, 28 cycles stated
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - VBST error after 28 cycles (limit 20 mV at ss_cold)
     - 13.5 mV
     - 1.1 mV
     - 0.2 mV
   * - cycles until every cycle stays within 20 mV
     - 26
     - 16
     - 12
   * - VBST at the enable
     - 0.980 V
     - 0.972 V
     - 0.976 V
   * - VBST, mean over an operation
     - 1.335 V
     - 1.343 V
     - 1.340 V
   * - droop for four lines rising at once (budget 50 mV)
     - 32.3 mV
     - 38.5 mV
     - 47.8 mV
   * - droop left one cycle later
     - 13.7 mV
     - 15.9 mV
     - 17.0 mV
   * - VCM movement within 0.25 ns of a clock edge
     - 5.2 mV
     - 2.0 mV
     - 3.5 mV
   * - VCM movement over an operation
     - 16.6 mV
     - 21.2 mV
     - 26.0 mV
   * - current from VREFP
     - 117 uA
     - 127 uA
     - 144 uA
   * - current into VCM
     - 74 uA
     - 78 uA
     - 86 uA
   * - current from VDDD, stacker and six drivers
     - 226 uA
     - 260 uA
     - 306 uA
   * - CPU time of the run
     - 67 s
     - 89 s
     - 73 s

VCM in these figures is the pin behind its 100 Ohm source with nothing else
on it, so the transfers show in full. The line switches sit at a separate
0.6 V source, so their gate charge is not counted.

.. list-table:: oxide, ff_hot
   :header-rows: 1

   * - Figure
     - Value
   * - largest terminal voltage of a device on or driving a boosted node (limit 1.32 V)
     - 1.335 V, MN9 gate-drain of the hold driver
   * - largest terminal voltage of any device, standard cells included
     - 1.516 V, an internal node of a kit AND3 cell (the kit delay cell reads 1.516 V too)
   * - VBST maximum over power-up with VCM 10 ns late, and one operation (limit 1.52 V)
     - 1.388 V
   * - enable, and VCM then
     - 25.7 ns, 0.601 V
   * - CPU time of the run
     - 70 s

The oxide figure misses by 15 mV. The line dips about 20 mV below ground at the start
of each rising edge, through the gate charge of the output NMOS, and the sense
clamp MN9 has its gate at VDDD = 1.32 V. Logic on VDDD rings past both rails in
the same way, which the all-device figure shows. A device counts as on or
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

The driver alone, with VBST held at 1.4 V and eight switch gates and 8 fF on
its line, rises in 109 ps and falls in 98 ps (10 to 90 %) at ss_cold and takes
122 fC from VBST a full cycle (scratch testbench).
