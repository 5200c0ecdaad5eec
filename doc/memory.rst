Memory
======

Each compute unit holds its 3-bit weight in three 8T bitcells. The 6T latch
is written through two NMOS access devices on the write word line. A separate
read stack of two NMOS pulls the local read bitline low when the stored bit
is 1, so the read never loads the latch. The read sense cell precharges the
three local read bitlines of one unit in cycle 0, and in cycle 1 each bitline
is either discharged by its bitcell or left high. A weak keeper and the sense
inverter form a latch that holds the result for the rest of the operation,
so the weights may be rewritten in cycles 2 to 15 without disturbing the
operation in progress. The read sense is a leaf of its own, placed beside the
weight DAC in each unit, so that the memory testbench runs without the DAC.

Ports
-----

Bitcell, in netlist order:

=========  =========  ============================================
Port       Direction  Function
=========  =========  ============================================
wwl        in         write word line, high writes the cell
wbl        inout      write bitline, the bit to store
wblb       inout      complement write bitline
rwl        in         read word line, high in cycle 1
rbl        inout      local read bitline, discharged when q is 1
vdd        supply     VDDA
vss        supply     VSSA
=========  =========  ============================================

The storage nodes are q (the stored bit) and qb.

Read sense, in netlist order:

==============  =========  ==========================================
Port            Direction  Function
==============  =========  ==========================================
precharge_n     in         low in cycle 0, precharges the bitlines
rbl0 to rbl2    inout      local read bitlines of bits 0, 1 and sign
bit0 to bit2    out        weight bits, 1 when the stored bit is 1
vdd             supply     VDDA
vss             supply     VSSA
==============  =========  ==========================================

Sizes
-----

All lengths are 0.13 um unless stated. Every device is a separate instance
with its own junction areas.

==================  ===========  ===================================================
Device              W/L (um)     Reason
==================  ===========  ===================================================
pull-up PMOS        0.15/0.13    minimum, weakest device of the latch
access NMOS         0.30/0.13    2 x pull-up, so the write wins at sf_cold
pull-down NMOS      0.50/0.13    1.67 x access for read stability
read stack NMOS     0.40/0.13    two in series, beat the keeper well within cycle 1
precharge PMOS      0.50/0.13    beats the keeper NMOS in cycle 0
keeper PMOS, NMOS   0.15/1.0     long and weak, overpowered by one read stack
sense PMOS          0.60/0.13    twice the NMOS, so it trips early on a falling bitline
sense NMOS          0.30/0.13
==================  ===========  ===================================================

A bitcell has 8 transistors and a read sense cell 15, so the 24 bitcells and
8 read sense cells of a column have 312.

Testbench
---------

The memory testbench holds 24 bitcells (eight units of three) with their
eight read sense cells. Every write bitline, the write and read word lines
and precharge_n are driven by sg13g2_buf_4 cells supplied from VDDD, fed by
sources with 100 ps edges through 50 ohm. The word lines and precharge_n
carry 24 fF of kit wire load, the write bitlines 3 fF per unit of distance
from the drivers (3 to 24 fF), and each local read bitline 2 fF. Each weight
bit is loaded with a 1.4 x 1.4 um cap_cmim (about 3 fF) in place of the
weight DAC.

Unit n stores the binary code of n (WBL[3n+k] writes bit k of unit n), so
every combination of the three bits appears once. At 250 MHz the sequence is:

===========  ==================================================================
Time (ns)    Step
===========  ==================================================================
0 to 2       reset, writes the complement of the pattern and precharges
6 to 8       write the pattern, every cell flips
8 to 16      cycles 0 and 1 of the first operation, precharge then read
16 to 72     hold, the complement is written at 66 to 68 ns
72 to 80     cycles 0 and 1 of the second operation, precharge then read
===========  ==================================================================

read_errors counts every wrong bit among the following, 144 checks in all:
q of each cell just after each write (11.5 and 71.5 ns), q just before the
second write (63.9 ns) and at the end of the run (83.9 ns), and each weight
bit at the end of each read cycle (15.9 and 79.9 ns). hold_errors counts the
weight bits that differ from the first pattern at 71.9 ns, after the
complement has been written to the cells. The write time is the worst delay
from the write word line crossing half supply to q crossing half supply over
both writes, against a word line pulse of 2 ns. The read time is the worst
delay from the read word line to a weight bit that rises, both at half
supply. The hold levels are the lowest weight bit that reads 1 (16 to
71.9 ns) and the highest that reads 0 (12 to 71.9 ns).

Results
-------

Figures of the memory testbench on schematic netlists, nominal devices
without mismatch. The ss_cold and sf_cold rows come from the clean-clone CI
run of commit 635148d. The tt and ff_hot rows come from an earlier signoff
sim run and were not repeated; since that run the write and read times at
ss_cold and sf_cold have grown by 5 to 10 ps, for a cause not looked into.
The specification holds read_errors to 0 at ss_cold and sf_cold.

=======  ===========  ===========  ==========  =========  ============  ===========
Corner   read_errors  hold_errors  write (ns)  read (ns)  hold 1 (V)    hold 0 (mV)
=======  ===========  ===========  ==========  =========  ============  ===========
tt       0            0            0.095       0.150      1.196         2.6
ss_cold  0            0            0.170       0.255      1.077         2.2
sf_cold  0            0            0.135       0.195      1.077         2.5
ff_hot   0            0            0.065       0.105      1.315         3.5
=======  ===========  ===========  ==========  =========  ============  ===========

Times are resolved to 5 ps. A run takes 25 to 37 s of CPU time on one
thread.

Not done
--------

- No mismatch run and no static noise margin of the latch.
- fs_hot was not run.
- Retention over eight back-to-back operations is judged by the mac
  testbench, which was not run here. This testbench reads each cell twice.
- No layout.
