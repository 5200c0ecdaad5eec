Compute-in-memory column
========================

The column forms an 8-element signed dot product D of 3-bit sign-magnitude
weights and 4-bit sign-magnitude activations in the charge domain and returns
the 6-bit code 32 + round(32 D / 168), clamped to 0 to 63, in 16 cycles of a
250 MHz clock. It is built on IHP SG13G2 with sg13_lv devices and cap_cmim and
works from 1.08 to 1.32 V and -20 to 100 C.

Block diagram
-------------

::

     act[31:0] --> controller (SystemVerilog) --> phases, xbit[7:0], xsign[7:0], dac[5:0], search
                        ^ decision                       | kit buffers, non-overlap generator
                        |                                v
     WWL, WBL[23:0] --> unit 0..7: 3 x bitcell -> read sense -> weight DAC (C1, C2) -> accumulator (Cacc)
                        |      boosted rail and line drivers --> hold, share, reset, column NMOS gates
                        |                                                                 | column switch
                        |                       column line CL <--------------------------+
                        |                         | top plate of the readout DAC (64 Cu)
                        +-- StrongARM latch <-- preamp with output offset storage <-- CL, VCM

Operation
---------

Each of the eight units holds its weight w = (-1)^sign (2 b1 + b0) in three
8T bitcells. In cycle 0 the local read bitlines are precharged and the
accumulation capacitor Cacc is reset to VCM. In cycle 1 the read word line
discharges each bitline whose bit is 1, and a latching read sense holds the
weight for the rest of the operation, so the cells may be written again from
cycle 2 on.

The product sign, the XOR of the weight sign and the activation sign, selects
the reference VREFP (positive) or VREFN (negative). For each activation
magnitude bit, least significant first, C1 (one Cw) is charged to that
reference if b0 and the activation bit are both 1 and to VCM otherwise, C2
(two Cw) likewise with b1, and then C1 and C2 share their charge with Cacc
(three Cw). After three bits Cacc holds VCM plus or minus
``VR |w| |x| / 24``, with VR = 0.4 V.

In cycle 8 the comparator's auto-zero releases the column line and the eight
accumulation capacitors are joined to it. The column line is the top plate of
the 64-unit readout DAC, whose bottom plates start at mid code. The 6-bit
search runs in cycles 9 to 14. A half-LSB unit moves from VCM to VREFP when
the search starts, so the search rounds instead of truncating. The code is
registered at the start of cycle 15.

Timing
------

One operation takes 16 cycles of clk. START is taken when the column is idle
or in cycle 15, so operations can run back to back. Phases are registered on
the rising edge; the activation bits and the column switch move on the
falling edge, so that they never change while a charge phase or auto-zero is
open.

=======  ==================================================================
Cycle    Action
=======  ==================================================================
0        accumulators reset to VCM, read bitlines precharged
1        read word line high, read sense takes the weight
2, 4, 6  charge: hold pulse returns every DAC node to VCM, then the enabled
         capacitors go to their reference (activation bit 0, 1, 2)
3, 5, 7  share: C1, C2 and Cacc joined
0 to 7   comparator auto-zero
8        column switch closes on the falling edge, auto-zero released
9 to 14  SAR search, one bit a cycle, latch clock in the low half, gated
         from clk in the column; the preamplifier is cleared from each
         rising edge until the new trial word has moved the column line
15       code registered and valid for one cycle
=======  ==================================================================

Ports
-----

============================== ========= ==================================================
Port                           Direction Function
============================== ========= ==================================================
vdda, vss                      supply    units, bitcells, comparator, readout DAC
vddd                           supply    control-line buffers and write drivers
vrefp, vrefn, vcm              reference 1.0, 0.2 and 0.6 V, decoupled on chip by 2 pF each
ibias                          in        20 uA into the comparator's bias diode
clk                            in        the controller's clock, which also runs the boosted rail
reset, read, charge, share     in        phase requests from the controller
autozero, column               in        comparator auto-zero and column switch phases
search                         in        search window; the latch clock is search and not clk
step                           in        toggles with each trial word; ends the preamplifier clear
dac5 to dac0, dummy            in        readout DAC bits and the half-LSB unit
xbit0 to xbit7                 in        activation magnitude bit of each unit
xsign0 to xsign7               in        activation sign of each unit
wwl, wbl0 to wbl23,            in        write word line and bitlines; wbl[3n+k] writes bit k
wblb0 to wblb23                          of unit n (k = 0 b0, 1 b1, 2 sign)
decision                       out       1 when the column line is above VCM
============================== ========= ==================================================

Every control input passes a kit buffer. The charge and share requests pass a
non-overlap generator of kit cells, which also makes a hold pulse of about
0.5 ns at the start of each charge cycle that returns every DAC node to VCM.
The hold, share, reset and column lines, and the antiphase lines of the hold,
reset and column dummies, are driven between 0 and VBST by one boosted line
driver each, and the non-overlap generator takes its feedback from copies of
those lines. VBST is made from the references by a switched-capacitor stacker
clocked by clk. RST_N must be held low for 32 cycles after power-up, so that
VBST reaches its level before the first operation; the accumulators are held
in reset while RST_N is low or the column is idle.

Operating conditions
--------------------

=============================  ================  ================================
Quantity                       Value             Note
=============================  ================  ================================
vdda, vddd                     1.08 to 1.32 V    equal at every corner in CI
temperature                    -20 to 100 C
vrefp, vrefn, vcm              1.0, 0.2, 0.6 V   through 100 ohm in the testbenches
ibias                          20 uA             into the comparator's bias diode
clk                            250 MHz           400 MHz at typical as a stretch
RST_N low after power-up       32 cycles         for the boosted rail at ss_cold
=============================  ================  ================================

Changes from the published circuit
----------------------------------

The technique follows the SRAM switched-capacitor multiplier described in
"SRAM-based multibit in-memory matrix-vector multiplier", Sections 3.1 to 3.3
(first published as "An SRAM-Based Multibit In-Memory Matrix-Vector
Multiplier With a Precision That Scales Linearly in Area, Time, and Power",
IEEE Transactions on VLSI Systems, 2021). The changes are:

- The weight is copied by an 8T read port into a latching read sense, so the
  storage latch is never loaded by the computation and the next weights can
  be written while an operation runs.
- The reference is chosen by one PMOS to VREFP and one NMOS to VREFN, not by
  transmission gates, because at 1.08 V only one half of each gate conducts
  at 1.0 V or 0.2 V.
- The NMOS half of every switch that works near VCM (hold, share, reset and
  column) is gated from a boosted rail of 2 VREFP - VCM = 1.4 V, and the
  PMOS halves stay on logic levels, because at 1.08 V and -20 C both halves
  of a transmission gate are off near 0.6 V. The hold and reset switches are
  NMOS only. The rail is fixed and made from the references, so no device
  sees more than 1.2 V in steady state and no switch takes a bootstrap's
  charge from a floating node.
- The DAC nodes are returned to VCM by an unconditional hold pulse at the
  start of each charge cycle, and only the enabled capacitors then go to
  their reference. The hold and reset switches carry half-width dummies on
  antiphase boosted lines that turn on only after their switch has cut off,
  and each column switch has a dummy of equal channel area on the column
  line. The share switches carry no dummy, because their own charge cancels
  on the accumulation capacitor over a close and an open.
- The column sum is digitised on chip by a 6-bit SAR whose DAC top plate is
  the column line itself, so the line's own parasitic capacitance scales the
  signal and the DAC step alike and drops out of the code. A half-LSB unit
  makes the search round.
- The comparator is a preamplifier with output offset storage ahead of a
  StrongARM latch, to hold its offset well below one LSB (about 4.4 mV on
  the column line). Its outputs and the drains of its input pair are
  shorted between decisions, from each rising edge of the search until the
  new trial word has moved the column line, so that no decision carries
  part of the one before it into the SAR, which has no redundancy to undo
  it.

Results
-------

Every figure in this section comes from the clean-clone CI run of commit
5e46dbf that the README names. The tables of rows, power and model figures
are generated from that run's outputs by ``make datasheet``
(``doc/results.py``), and the plots by ``doc/plots.py``. The comparator and
the readout DAC are simulated from their extracted layouts (capacitance
only) in every mac, weights, settle and hold run and in the offset runs. The
units, the boosted rail and the kit cells are schematics with estimated wire
loads, and the controller runs as RTL in cosimulation, except in the power
row, which adds its routed netlist on transistors. A margin is the
distance from the worst figure to its limit, negative where the row is
missed.

.. include:: results.rst

The open rows are described in the failure notes on slow cold settling, on
the auto-zero release and on the search drift, which comes from the boosted
rail's recovery and not from leakage. The power row is met with 20 uW of
margin, and the rail's start-up with 3 mV (note "The column with its
controller draws more than 1 mW"). The row for every corner is met at ff_hot
with no margin (Codes). The oxide row is met with no margin:
the worst device is a driver's sense clamp with VDDD on its gate and its line
at 0 V. The model's INL at ss_cold misses its stretch limit, because the
unit testbench's fixed phase gaps there are shorter than the non-overlap
generator's (Model of the column). The controller's flow routes clean and
meets setup and hold at both corners; the comparator decision's half-cycle
path met only once the latch clock was gated in the column (note "Decision
path misses setup at the slow corner").

Codes
~~~~~

The model's codes at tt come from the model testbench of the same run. At
the other corners the transistors gave 63, 0, 31 to 33, 3 or 4, 40 or 41,
23 or 24, 39 to 41 and 27 or 28, and at 400 MHz 63, 0, 31, 4, 40, 24, 39
and 27. At ff_hot operation 6 read 41 for 39, the 2 LSB that the row for
every corner allows; every other code was within 1 LSB.

=========  =====  =====  ============  ============
Operation  D      Ideal  Transistors   Model at tt
=========  =====  =====  ============  ============
0          +168   63     63            63
1          -168   0      0             0
2          0      32     31            32
3          -147   4      3             3
4          +42    40     41            40
5          -44    24     24            24
6          +39    39     40            40
7          -25    27     27            27
=========  =====  =====  ============  ============

The ideal codes of operations 2, 3 and 4 fall exactly on code centres
(32 D / 168 is a whole number), so a column error of half an LSB moves them
by one; the zero-weight offset of -0.36 LSB at ss_cold that the settle
testbench measures is of that size. The weights testbench gave 39, 39, 43,
26, 14 and 60 against 39, 38, 43, 26, 14 and 60.

.. figure:: codes.png

   Codes against D: the mac testbench's transistors at tt and the model's
   code before rounding over its 64 INL vectors, from the CI run of commit
   5e46dbf.

.. figure:: model_inl.png

   The model's INL at tt over the 64 signed vectors, from the model
   testbench of the same run.

.. figure:: offset_histogram.png

   Comparator offset after auto-zero, 30 fixed-seed samples at ss_cold and
   ff_hot on the extracted comparator, from the same run.

Power by block
~~~~~~~~~~~~~~

VDDA feeds the units' gate logic, the bitcells and read sense, the
comparator with its 20 uA bias and the readout DAC's bottom-plate drivers.
VDDD feeds the control-line buffers, the write drivers and the boosted line
drivers. VREFP, VREFN and VCM carry the weight DACs' and the readout DAC's
charge and the stacker's refill. The table above gives each source's share
at every corner. The controller is counted at tt and 250 MHz only, as its
routed netlist on the kit's cell transistors over the first two operations
of the mac testbench (Controller, "Power"). There the column draws 0.559 mW
and the controller 0.421 mW (0.4135 mW from its supply and 0.0075 mW in its
clock input buffer), 0.980 mW for the IP.

Layout
~~~~~~

=============  ==========  ===============  ==========================
Block          Area        Wiring load      Checks
=============  ==========  ===============  ==========================
comparator     6,888 um2   419.3 fF         DRC clean, LVS match
readout DAC    4,247 um2   455.6 fF         DRC clean, LVS match
=============  ==========  ===============  ==========================

.. figure:: comparator_layout.png

   Comparator layout, drawn by layout/comparator.tcl.

.. figure:: readout_dac_layout.png

   Readout DAC layout, drawn by layout/readout_dac.tcl.
