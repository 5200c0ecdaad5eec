Column line leakage over the search after the boosted switches
==============================================================

The hold testbench at ff_hot, in the clean-clone CI run of commit 3d9b49d,
gave a leakage figure of 0.79 LSB against 0.1 LSB, where the first column
had given 0.056 LSB. The accumulation node of unit 0 moved from 463.2 to
467.7 mV over the 24 ns search (VCM 610.5 mV), and the column line by 3.9
mV. The same run printed a DAC-node change of 231 mV over a non-overlap gap.
A run of the testbench at commit 96809e4 (``signoff sim signoff/column.toml
hold --corner ff_hot``) gave the same figures: 0.786 LSB, +4.48 mV on the
accumulation node, +3.92 mV on the column line and 231.2 mV over a gap.

Cause
-----

Leakage is not the cause. An operating point of every device on the column
line at the search's voltages (line 0.466 V, VCM 0.607 V, VBST 1.355 V,
ff_hot) gave these DC currents, positive into the line:

============================================  ==========
Path                                          Current
============================================  ==========
column switch NMOS, gate current              +76 pA
column switch PMOS and its dummy              +165 pA
share switch PMOS                             +33 pA
reset dummy                                   +4 pA
reset NMOS, share NMOS, column NMOS dummy     -3 pA
one unit                                      +276 pA
comparator, auto-zero switches and dummies    +1.15 nA
eight units and the comparator                +3.36 nA
============================================  ==========

On about 1.0 pF (64 readout units, eight accumulation nodes and the
comparator's input), 3.4 nA moves the line by 0.08 mV over 22 ns, 0.013 LSB.

What moves the line is the boosted rail recovering during the search. VBST
is 1.369 V before an operation, falls by about 6 mV a charge cycle as the
hold, share and column lines draw on it, and is 1.329 V after the column
share. With no boosted line switching during the search, it recovers by
about a third of its deficit each cycle, 26 mV over the first five cycles of
the search. The column switch NMOS, on during the search, couples it into
the line through about 5.0 fF a unit, and the reset dummy, whose antiphase
line is at VBST, through 0.6 fF. The stacker draws more on VREFP, through
the testbench's 100 Ohm, while VBST is low, so VREFP recovers with it, by 5
mV over the same cycles, and moves the line through the readout DAC
capacitors held at VREFP.

Each path was taken out alone in a probe copy of the testbench (the deck
that signoff wrote, with a 0 V source in series with every terminal on the
column line, the accumulation nodes, the DAC nodes and the accumulator's
boosted gates). In each probe run the named nodes were held, as the named
cells see them, by an ideal sample-and-hold from 0.2 ns before the first
latch edge. Line movement is that of the accumulation node of unit 0 from
9.75 to 14.75 cycles after cycle 0, two points at the same phase of the
rail's ripple, 20 ns apart:

=================================================  =========  =============
Probe run                                          Movement   Path
=================================================  =========  =============
as built                                           +2.17 mV
column and reset dummy lines held at the units     +1.03 mV   +1.13 mV
VREFP and VREFN held at the readout DAC            +1.25 mV   +0.92 mV
VCM held at the units and the comparator           +2.28 mV   -0.11 mV
all three held                                     +0.22 mV   +0.22 mV rest
=================================================  =========  =============

With the lines held, the gate charge of the column NMOS was 6.6 nA and that
of the reset dummy 0.8 nA a unit, averaged over the window, 59 nA for the
eight units, which on 1.0 pF is the 1.1 mV of the held-line run. The four
runs add up to the movement as built, and what is left with all three held,
0.22 mV over 20 ns (0.04 LSB), is the DC leakage above and coupling from
lines that move by less than a millivolt.

The stacker also moves charge after each clock edge, so VREFP swings from
975 to 1007 mV and VCM from 604 to 619 mV every half cycle, and the column
line follows by about 6 mV. The testbench sampled the line at the first
latch edge, at the end of one transfer, and 0.1 ns before the end of cycle
14, in the middle of another. Those two phases of the ripple gave about 2.2
mV of the 4.48 mV.

The DAC-node figure came from a stale window. It closed at share_n falling
through 90 %, but the boosted share line now leads share_n by about 0.16 ns,
so the NMOS half had already shared the DAC node with the accumulation node
(200 mV to 423 mV) inside the window.

Fix
---

The testbench's measures were corrected. Each gap now closes at the earlier
of share_b rising through 10 % and share_n falling through 90 %, and each end
of the search window is the mean over half a cycle, one period of the rail's
ripple, from the first latch edge and from the end of cycle 14, 22 ns apart.
The transient runs 2 ns longer for the second mean. Cycle 0 of the testbench
also started 0.75 cycles after a rising clock edge, where the settle
testbench and the controller start it on the edge, so the rail's transfers
fell 0.25 cycles later in each phase than in an operation. It now starts on
the edge. Runs of the testbench at ff_hot (``signoff sim signoff/column.toml
hold --corner ff_hot``):

=======================  ============  ==================  ================
Figure                   96809e4       0bdeab8, measures   c9f449d, cycle 0
                                                           on the edge
=======================  ============  ==================  ================
leakage_lsb              0.786         0.396               0.409
acc_search_droop_mv      +4.48         +2.26               +2.33
cl_search_droop_mv       +3.92         +2.25               +2.33
dac_gap_droop_mv         231.2         7.36                7.05
dac_gap_ns               0.401         0.244               0.245
acc_offset_mv            -5.81         -5.81               -0.35
column_charge_mv         -0.007        -0.007              -0.64
=======================  ============  ==================  ================

The probe runs above used the deck of 96809e4.

The 7 mV over a 0.25 ns gap is the feedthrough of the enable edges and
their late dummies, not leakage.

No switch of the unit was changed. The column NMOS carries the largest of
the paths inside the unit, but its 2.5 um were set by the column residual at
ss_cold, and at 1.5 um that residual was 0.069 LSB against 0.05 with a
stand-in for the rail (attempt 6 in the note on slow cold settling). Without
any coupling through the unit's boosted gates, the other paths would still
move the line by about 1.0 mV over 20 ns, 0.18 LSB, while with VBST and the
references held it moves by 0.04 LSB. The row stays open in signoff/pending
at 0.41 LSB. Meeting it needs the rail to hold VBST and VREFP through an
operation, as the plan asks of it (a droop recovered within a cycle); the
rail and its stacker were not changed here. The settle testbench at ss_cold
(``signoff sim signoff/column.toml settle --corner ss_cold`` at 36b8fee)
gave a residual of 0.102 LSB and a zero-weight offset of -0.410 LSB, the
figures of the CI run, as no circuit was changed.
