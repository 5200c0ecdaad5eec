Controller
==========

The controller sequences one operation of the column in 16 cycles of the
250 MHz clock and runs the 6-bit successive approximation of the readout. It
is synthesisable SystemVerilog (``rtl/controller.sv``) with an asynchronous
active-low reset. Every output is a register, except ``write_ready`` (the
complement of the register ``writing``) and ``column``, which is the AND of
the column window (``busy`` and ``cycle[3]``, two rising-edge registers that
fall together) and a falling-edge register, and changes on one edge at a
time. The controller also writes the weights into the bitcells, through its
write port. Its registers are clocked through the kit's integrated clock gate
(sg13g2_lgcp_1) only at the edges where they may change ("Clock gating").

Ports
-----

================ ========= =====================================================
Port             Direction Function
================ ========= =====================================================
clk              in        250 MHz clock
rst_n            in        asynchronous reset, active low
start            in        starts an operation when idle or in cycle 15
act[31:0]        in        activation n is {sign, m2, m1, m0} at act[4n+3:4n]
decision         in        1 when the column line is above VCM
write            in        request to write ``write_data`` into the bitcells
write_data[23:0] in        word to write, bit 3n+k is bit k of unit n
reset            out       unit and read bitline reset
read             out       read word line request
charge           out       weight DAC capacitors charge
share            out       DAC capacitors share with the accumulation capacitor
autozero         out       column line at VCM, preamp offset stored
column           out       units joined to the column line
search           out       search window; the column gates its latch clock with it
step             out       toggles with each trial word of cycles 9 to 14
dac[5:0]         out       readout DAC bits, 1 pulls the column line down
dummy            out       half-LSB unit of the readout DAC
xbit[7:0]        out       magnitude bit of activation n for the bit applied
xsign[7:0]       out       sign of activation n
code[5:0]        out       result
valid            out       high in cycle 15
undecided        out       high for one cycle after a decision that was not 0 or 1
write_ready      out       high while a write request will be taken
wwl              out       write word line
wbl[23:0]        out       write bitlines, high when no write is in progress
wblb[23:0]       out       complement write bitlines, high when no write is in progress
================ ========= =====================================================

Operation
---------

``act`` is captured at the edge that samples ``start``, which starts cycle 0,
so the activation bus is free from cycle 1 on. A ``start`` seen in cycles 0
to 14 is ignored. Back to back, ``start`` is high at the edge that ends
cycle 15. Without it the controller goes idle, with every phase low, ``dac``
at mid code and ``code`` held.

====== =================================================================
Cycle  Outputs
====== =================================================================
0      reset, autozero, dac = 100000, dummy = 0
1      read, autozero
2, 3   charge, then share, with xbit = activation bit 0
4, 5   charge, then share, with xbit = activation bit 1
6, 7   charge, then share, with xbit = activation bit 2
8      autozero falls at the rising edge, column rises at the falling edge
9-14   column, dummy = 1, search, one SAR bit a cycle, step toggles
15     column, dummy = 1, dac = code, valid
====== =================================================================

``xbit`` changes only at the falling edges of cycles 1, 3, 5 and 7, while
``charge`` is low, and is zero outside cycles 2 to 7. ``xsign`` holds
through the operation. ``column`` falls at the rising edge that starts the
next cycle 0, or at the end of cycle 15 when no operation follows.

Successive approximation
------------------------

The readout DAC is at mid code (100000) from cycle 0, so the trial of bit 5
is already in place when auto-zero releases the column line. When the
search starts in cycle 9, ``dummy`` moves the half-LSB unit from VCM to
VREFP, which lifts the column line by half a step. The column gates the
comparator's latch clock from its own clk input with ``search``, so the latch
fires in the low half of each search cycle and the decision is registered at the next
rising edge. A decision of 1 keeps the bit, a decision of 0 clears it, and
the next lower bit is set as the new trial. The edge that starts cycle 15
registers bit 0 into ``code`` and raises ``valid``.

``step`` toggles at each edge that starts cycles 9 to 14, from the same kind
of flop as the ``dac`` bits, so it reaches the column with the trial word.
The column shorts the comparator's preamplifier from each rising edge of the
search until a delay cell after ``step`` has changed, and so until the new
word has moved the column line, whenever the word arrives (comparator note,
"Clear").

Because of the dummy, the search returns floor(32 + 32 D / 168 + 1/2). This
equals the specification's 32 + round(32 D / 168), because 8 D - 42 k - 21
is odd and never zero, so no D falls on a tie. Codes saturate at 0 and 63
without further logic.

Undecided decisions
-------------------

A decision that is neither 0 nor 1 at the sampling edge (x or z in
simulation, a comparator that has not resolved in time) keeps the trial bit
and raises ``undecided`` for the following cycle. The search then goes on
with the next bit. Synthesis removes this branch, because a gate-level input
is always 0 or 1, so the flag is a simulation count only.

Write port
----------

A request is taken at a rising edge where ``write`` and ``write_ready`` are
both high, together with ``write_data``. A request while ``write_ready`` is
low is dropped. The write then takes three cycles after that edge:

======= =========== ===================================== =====
Cycle   write_ready wbl, wblb                              wwl
======= =========== ===================================== =====
setup   0           word and its complement                0
pulse   0           word and its complement                1
recover 0           word and its complement                0
after   1           high                                   0
======= =========== ===================================== =====

The word line is never high in cycle 0 or 1 of an operation, because the
read sense takes its copy of the weights in cycle 1. A pulse that would fall
there is held back to cycle 2 with the bitlines kept, so the setup cycle then
lasts up to three cycles. A word taken at any edge up to the one that starts
cycle 14 is therefore read by the next operation, and one taken at the edge
that starts cycle 15 or cycle 0 by the operation after it. While the column
is idle a write goes through without a wait. In the column testbenches
``benches/mac_driver.sv`` requests each row in cycle 2, so the bitlines
change in cycle 3 and the word line is high in cycle 4.

Clock gating
------------

The controller has 94 flip-flops after synthesis. All but ``cycle[0]`` sit
behind one of 9 integrated clock gates (sg13g2_lgcp_1). A gate latches its
enable while the clock is low and passes the next clock pulse only if the
enable was high before the rising edge. An enable is high in each cycle
whose closing edge may change a register of its group, and a register keeps
its value at any other pulse it gets. ``cycle[0]`` moves at every edge of an
operation and is 0 at every other edge, so it takes the root clock. The
groups, and the pulses each gate passed in ``benches/ctrl_tb.sv`` (488
operations, 7,814 checked edges):

=========== ================================== ========================================= ========
Gate        Registers                          Edges passed                              Pulses
=========== ================================== ========================================= ========
count       cycle[3:1], busy                   the edges that end odd cycles, START      3,906
phase       reset, read, charge, share,        the edges that end cycles 0 to 7 and      4,394
            autozero                           cycle 15, START
search 0    search window, dummy, valid        the edges that end cycles 8, 14 and 15    1,464
search 1    sar (dac), step, undecided         the edges that end cycles 8 to 15         3,904
code        code                               the edge that ends cycle 14                 488
unit        xbit, column_late (falling edge)   the falling edges of cycles 1, 3, 5, 7, 8 2,440
act         xsign, the 24 magnitude bits       the edge that takes START                   488
port        writing, wwl, recover              a request, and each edge of a write       1,982
word        the 24-bit write word              the edge that takes a request               488
=========== ================================== ========================================= ========

The column window is decoded from ``busy`` and ``cycle[3]``. ``column_late``
follows it at the unit gate's falling edges: it rises in cycle 8 and falls
in cycle 1 of the next operation, while the window is low. The write port is
three registers, ``writing`` (setup, pulse and recover), ``wwl`` and
``recover``, and ``write_ready`` is ``!writing``. The word is registered
when a request is taken, and each bitline is a gate of the word and
``writing``: the word or its complement from that edge to the edge that
ends the write, high otherwise. The bitlines may glitch at those two edges,
while the word line is low. They and ``xsign`` need to reach the column only
a cycle less 1.0 ns after their edge (``flow/controller.sdc``): the
bitlines settle a cycle before the word line rises and stay a cycle after
it falls, and the weight DACs use the signs only from the read in cycle 1.

The clock tree is drawn in ``rtl/controller.sv``, because the flow's clock
tree synthesis puts buffer levels before and after each gate and then
leaves the registers that drive the column too late for their 1.0 ns (note
"Gated clocks make the column outputs late"). Root buffer a (sg13g2_buf_2)
drives the phase, search and port gates, whose outputs must reach the
column within 1.0 ns; root buffer b (sg13g2_buf_1) drives the other gates
and ``cycle[0]``. A gate of at most eight registers drives them itself. The
unit gate drives its falling-edge registers through two inverters
(sg13g2_inv_1), the activation gate four leaf buffers (sg13g2_buf_2) and the
word gate three (sg13g2_buf_2). ``flow/clock_cells.tcl`` keeps the root and
leaf cells from the placer's buffer removal and from resizing, and
``flow/pre_cts.tcl`` tells clock tree synthesis to leave these nets alone.
The Icarus images of the controller (``make ctrl-bench``, ``make
controller``) are compiled with the kit's cell models
(``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog``); Icarus prints a
"sorry" for each conditional edge path of other cells' specify blocks, which
the Makefile filters out.

Verification
------------

``make ctrl-bench`` runs two Icarus testbenches. ``benches/ctrl_tb.sv``
wraps the controller in a behavioural model of the column (bit-serial charge
sharing in each unit, the column line against the readout DAC and the
dummy, and the latch clock gated from ``search`` and the clock as the
column gates it) that answers each latch pulse. The decision is valid only from just
after the latch edge to just after the next rising edge and unknown
otherwise, so a decision taken at the wrong edge is seen. It checks the code
against 32 + round(32 D / 168), every output against the cycle table in
both halves of each cycle, the phase overlaps, the ``xbit`` edges, a change
of ``act`` in cycle 1, a ``start`` held through cycle 3, an idle gap, and
seven operations with an unknown decision. Every weight reaches the model's
bitcells only through the write port. The first 21 operations request the
next weights in cycle 4, and each later one in a random cycle from 1 to 13,
or in cycle 14 or 15 for every 23rd operation from the 30th, whose weights
must then land one operation late. About one later operation in four also
sends a request with the complement while the port is busy, which must be
dropped. The testbench checks that the word line is never high in cycle 0
or 1, that each pulse writes the word taken and comes at most three edges
after it, that the bitlines hold for a cycle on either side of the pulse,
carry complements during a write and idle high, that the number of
pulses equals the number of requests taken, and that ``step`` toggles at the
edges that start cycles 9 to 14 and at no other. It also checks that
``column`` rises only at the falling edge of cycle 8 and falls only at a
rising edge and that ``search`` moves only while the clock is high, at every
change, so that a glitch is seen, and that each of the 11 clock gates passes
a pulse at a rising edge exactly when its enable, derived in the testbench
from its own cycle count, the inputs and ``write_ready`` before that edge,
asks for one (table in "Clock gating"). ``benches/ctrl_reset_tb.sv``
asserts the reset with known inputs and looks for x or z on every output
bit, during the reset and through one operation with a write.

=================================================== ==========
Result of ``make ctrl-bench``                        Value
=================================================== ==========
operations, 21 corners and 467 fixed-seed random     488
writes                                               488
checks                                               430,360
failures                                             0
unknown_outputs                                      0
=================================================== ==========

In the column benches the controller runs under ngspice's d_cosim from
``build/controller/mac_driver.vvp``, made by ``make controller``.
``benches/mac_driver.sv`` requests a write of each row of
``tests/cases/mac_vectors.csv`` and starts the eight operations back to
back; the controller drives the word line and the bitlines. In the
clean-clone CI run that the README names, the mac testbench at tt returned
63, 0, 31, 3, 41, 24, 40 and 27 and the weights testbench 39, 39, 43, 26, 13
and 60, with no bit flipped and no undecided comparison. The driver's port comment gives the
order of the output vector. The driver holds ``clk`` and ``rst_n`` at their
last known level, because an ``adc_bridge`` reads x between its 0.4 and 0.6
of vddd thresholds and a 0 to x to 1 transition would clock a Verilog
register twice.

Timing constraints
------------------

``flow/controller.sdc`` times the controller at 250 MHz with a derate of
5 %, early and late, on every cell and net. The column gates the latch clock
from its clk input (``sg13g2_nor2b_1`` with ``search``, then
``sg13g2_buf_4``), so the decision loop starts at the clock's fall and does
not pass the controller's clock tree. The column's boundary paths count from
that fall:

============================ ======================================== ===========
Ports                        Constraint                               ns
============================ ======================================== ===========
column outputs, rising edge  before the clock's fall                  1.0 max
column outputs, rising edge  held after the clock's fall              1.283 min
search                       before the clock's fall, held after it   1.0 max,
                                                                      2.0 min
decision                     after the clock's fall                   1.433 max
xbit, column                 before the next rising edge              0.5 max
host inputs                  after the rising edge                    1.0 max,
                                                                      0.1 min
host outputs                 before the next rising edge, held after  1.0 max,
                                                                      0.1 min
============================ ======================================== ===========

The column outputs launched on the rising edge are reset, read, charge,
share, autozero, dummy, step, dac, xsign, wwl, wbl and wblb. The host inputs are
rst_n, start, act, write and write_data, and the host outputs code, valid,
undecided and write_ready.

An output launched on the rising edge must reach the column within 1.0 ns
of that edge. The trial word then moves the column line, the
preamplifier's clear ends a delay cell after ``step`` has changed, and what
is left before the latch fires, 0.33 ns after the clock's fall at the slow
Liberty corner (the gate 0.15 ns and the buffer 0.18 ns, read from the slow
Liberty at their loads), is the preamplifier's window to settle: 0.88 ns
at ss_cold and 0.95 ns at ff_hot in the offset testbench, which makes the
latch clock and the clear with the column's cells from outputs this late. The decision's 1.433 ns adds the comparator's slowest extracted
decision (0.953 ns at ss_cold) and the decision buffer (sg13g2_buf_1,
0.15 ns). ``search`` must not change
while the clock is low, because it gates the latch clock. Inputs are driven
by sg13g2_buf_4 and every output is loaded with 15 fF.

Flow
----

``make flow`` runs the kit's stock OpenROAD flow from ``$FLOW_HOME`` on the
configuration in ``flow/config.mk``, in ``build/flow``, on two cores. It
synthesises with the slang frontend, repairs at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners together, keeps the controller's drawn
clock tree (``flow/clock_cells.tcl``, ``flow/pre_cts.tcl``; "Clock gating"),
repairs timing after the clock tree step with the constraints read again
(``flow/post_cts.tcl``), and routes on tracks of the cells' grid. ``flow/report.tcl`` then loads one
corner at a time with the extracted parasitics and writes the worst slacks
and the worst register-to-register paths with and without the derate to
``build/flow/report/CORNER.rpt``. ``measure/flow.py`` reads those reports and
the router's log, and fails on a missing report, section or figure.
``make flow-bench`` prints its figures, which is the flow testbench of
``signoff/column.toml``; it runs the flow unless ``build/flow`` holds a run
of the same sources.

The results below are from ``make flow-bench`` on a clean ``build/flow``
on two cores, at the commit that brought the clock gating; the CI run that
the README names repeats it.

=========================================== ========= ==========
Figure                                      Limit     Result
=========================================== ========= ==========
route violations (router and antenna)       0         0
worst setup slack, slow                     0 ns      0.068 ns
worst setup slack, fast                     0 ns      0.424 ns
worst hold slack, slow                      0 ns      0.140 ns
worst hold slack, fast                      0 ns      0.109 ns
derate held and seen in the paths           5 %       5.0 %
=========================================== ========= ==========

The worst setup paths at the slow corner are rising-edge outputs against
the column's 1.0 ns: ``wbl`` 0.068 ns, ``dac`` 0.071 ns, ``wblb`` 0.073 ns
and ``xsign`` 0.098 ns at their worst bits, then ``step``, ``dummy`` and
``search`` 0.14 to 0.17 ns, the unit phases 0.19 to 0.24 ns and ``wwl``
0.23 ns. The decision into the result register leaves 0.199 ns, the
activation bits 0.57 ns and ``column`` 0.44 ns. Hold repair put 81 delay
cells on the host inputs and on the paths into the later registers. The
routed netlist has 503 cells. When the controller gated the latch clock
itself, the decision path missed by 0.502 ns (note "Decision path misses
setup at the slow corner").

The column's share and search testbenches drive the column switch with an
ideal edge. At the slow Liberty corner the controller's ``column`` output
reaches its port up to 1.06 ns after the clock's fall, which shortens the
column share before the first latch edge from 4.3 to about 3.2 ns; this was
not simulated.

Power
-----

The power row of ``signoff/column.toml`` counts the controller as its
routed netlist on the kit's cell transistors. ``make routed`` writes
``build/controller/controller.spice`` with ``measure/routed.py``: each cell
of the flow's ``6_final.v`` as an instance of the kit's SPICE subcircuit,
and each net's capacitance from ``6_final.spef`` as a kit ``cparasitic`` to
ground. After the mac testbench at tt and 250 MHz, ``measure/mac.py`` runs
``benches/controller_power.sp`` in the same run folder, behind that run's
corner header:

- the host of ``benches/mac_driver.sv`` in cosimulation
  (``benches/host_driver.sv``), with the clock and reset of the mac
  testbench through the same kit buffers, and reset held two cycles;
- the column's decision line from the mac run, replayed as a PWL source and
  moved by the difference in reset length;
- each output loaded by the kit cells that ``spice/column.spice`` puts on
  that line.

It measures the controller's supply and that of the sg13g2_buf_1 that drives
its clock input over the mac testbench's window (from a cycle before the
first read to the end of the last result), for the first two operations,
and fails unless the controller returns the mac run's codes. Two
operations took about 10 minutes of CPU time in the run below. ``measure/mac.py``
prints ``column_power_mw`` (the column's supplies and references),
``controller_power_mw`` and their sum ``power_mw``.

========================================================== ===============
Run by hand, tt, 250 MHz, two operations, commit 88bc50e   Figure
========================================================== ===============
controller supply                                          0.4135 mW
clock input buffer                                         0.0075 mW
========================================================== ===============

That run replayed the decisions of a mac run of commit ba9668f and
returned its codes. A run of one operation with each cell on a supply of its
own (408 uW) put 155 uW in the registers (35 uW in the cycle counter),
69 uW in the clock gates, 34 uW in the two root buffers, 44 uW in placement
and fanout buffers, about 22 uW in the bitline gates and 9 uW in hold
buffers. The CI run that the README names gives the figure of the row.

``make ctrl-power`` gives a Liberty estimate of the same activity with
OpenSTA's ``report_power`` on the routed database and its extracted
parasitics at the typical Liberty corner (``flow/power.tcl``,
``flow/power_tb.sv``): flip-flops 0.334 mW, clock gates 0.079 mW, the drawn
clock tree 0.044 mW and other cells 0.136 mW, 0.593 mW in all. It
simulates the routed netlist with the kit's cell models, whose register outputs are given 0.1 ns so that the zero-delay
clock buffers cannot race them, and checks its outputs against an RTL run
1 ns after every clock edge. It reads about 40 % above the transistors,
partly because OpenSTA adds the library's unconditional clock-pin power
group of each flip-flop to its conditional ones.
