Boosted driver oxide overshoot at ff_hot
========================================

Seen in a scratch testbench of the boosted line driver at ff_hot (VBST held at
1.4 V, one line of eight 2/0.13 um NMOS gates and 8 fF, input from a kit
buffer with 100 ps edges), with the largest voltage between any two terminals
of each device taken from the waveforms by ``measure/oxide.py``:

- MN3 gate-source 1.41 V: its source (foot_a) dipped to -92 mV when the input
  fell, and the cascode gate sat at VDDA = 1.32 V. MN5 and MN7 showed the same
  at 1.35 V.
- MP3 and MP5 1.34 V: the 10 um kick capacitor on gate_b, which loads only
  the 0.4 um latch PMOS, pushed gate_b down to 63 mV, where it stayed while
  the line was low.
- The input inverters, the sense inverters and the input node itself swung 20
  to 80 mV past 0 V and VDDD.

Cause: the input falls in about 40 ps at ff_hot, and the channel charge of the
input NMOS (MN4) goes to a foot node of a few femtofarads, so any cascode gated
at the supply sees more than 1.32 V. A kick capacitor sized for gate_a, which
carries the output PMOS, nearly doubles the swing of gate_b.

Fix: the three NMOS cascodes are gated from a bias one PMOS diode below VBST
(1.12 V at ff_hot, 0.90 V at ss_cold), set by a long NMOS diode of about
0.1 uA and held by a 150 fF capacitor. A gate at VDDA through a 10 um long
NMOS bleed drew an estimated 0.6 uA a driver from VBST at ss_cold and lowered VBST by
14 mV, so the bleed became a diode. The output NMOS pair was widened from 5 to
9 um to keep the fall at ss_cold near 100 ps. The kick capacitor of gate_a is
7.5 um and that of gate_b 3 um, which keeps gate_b above 0.25 V at ff_hot. In
the oxide testbench gate_b of the hold driver came out of power-up at 79 mV and
stayed there until its first pulse (1.34 V across MP3), so a 1 um PMOS mirrored
from the cascode bias now lifts it to its cascode floor. Two attempts failed
and were not kept: dummy NMOS on the foot nodes gated from the inverted input
(the inverted input moves 20 ps after the dip) and a 7 um kick on both sides
alone (foot dips unchanged).

The sense clamp MN9, gated at VDDD, was left at 1.335 V in the oxide
testbench at ff_hot (1.341 V in the scratch testbench). A dummy NMOS of 3 or 6
um on the node between the output NMOS pair, gated from the delayed input,
moved the line's dip only from -20.8 to -20.3 mV and was not kept. The oxide
row counts the devices on or driving a boosted node: those with a terminal on
a net reached from VBST through device channels, where the walk stops at
supplies and references and at the far side of an NMOS cascode or clamp.

Line dip below ground
---------------------

Seen in the oxide testbench at ff_hot (``signoff sim signoff/column.toml oxide
--corner ff_hot``): 1.3354 V on MN9 gate-drain at commit 96809e4, and 1.3365 V
once the driver's fingered devices had the junction areas of the stacker's rule
(commit 9249fb0). The line went 15 to 21 mV below ground at the start of each
rising edge. A scratch testbench of one driver (VBST at 1.39 V through 10 Ohm,
eight 2/0.13 um switch gates and 8 fF on the line, input through 50 Ohm or a
kit buffer) gave a dip of 17 mV at ff_hot, 44 mV at ss_cold and 38 mV at ss
devices, -20 C and 1.32 V (1.358 V on MN9). At that crossed corner
(``signoff sim crossed/column.toml oxide --corner ss_cold_high``) the row read
1.363 V on the stacker's start switch I4B, gate-drain.

Cause: in_n falls at about 20 V/ns at ff_hot, and the gate-drain capacitance of
MN8 draws that current out of low through the rising on-resistance of MN8.
The cascode MN7 is still well on with the line at 0 V and passes the dip to the
line. The dip is the product of slope and resistance, so the width of MN8 and
the line load hardly change it. MN9 holds VDDD on its gate, so any dip below
ground puts more than 1.32 V on it at ff_hot.

In the stacker, the output switch gates are kicked from VBST by about 1.05 V
of a 1.32 V logic swing, while VBST is still near VREFP in the first pump
cycles. They went to -37 mV at ss_cold_high, under I4, whose gate is the
enable at VDDD.

Attempts, in the scratch testbench unless stated:

1. MN8 gated by a NAND of in and in_d, so that it lets go one inverter later:
   dip 3.4 mV at ff_hot, sense output falling 38 to 48 ps later at ss_cold.
   Not kept.
2. A dummy NMOS on low, source and drain joined, gated from in: 3, 6 and 9 um
   left 8.4, 0.5 and 0 mV at ff_hot with the 100 ps input, and 11, 4.7 and
   0.4 mV behind a kit buffer. The 9 um dummy delays the sense output's fall
   by 10 ps at ss_cold through its load on the input. Not kept.
3. The clamp gate switched by a NAND of in_n and clamped_n, low while the line
   is low: its falling edge pulls the line 3 mV below ground at the end of each
   fall, and the sense output falls 33 ps later at ss_cold. Not kept.
4. The clamp gated at the cascode bias (0.90 V at ss_cold): the sense output
   never rose at ss_cold. Not kept. A clamp gate at any level other than VDDD,
   VDDA or a cascode bias would also carry the walk of the oxide measure into
   the VDDD logic behind the clamp.
5. An NMOS pull-up MN10 from VDDD to low, gated by in. The input rises before
   in_n falls, so MN10 lifts low while MN8 still conducts and then supplies
   the current that the gate charge of MN8 draws. 0.3, 0.5 and 1 um left 6.9,
   2.5 and 0 mV at ff_hot. With 1 um the oxide testbench read 1.3223 V: the
   lines that stayed low dipped 2.3 mV whenever another driver rose, because
   each driver's MP8 kicked the shared VREFN by 49 mV through its 100 Ohm
   source, and the kick reached the low lines through the gate-drain overlap
   of their own MP8.
6. MN10 and, in each driver, the PMOS cascodes on their own copy of VREFN
   through 21 kOhm (rhigh, 0.5/7 um) with 0.22 pF to ground. VREFN then moved
   by under 3 mV, and no line went more than 0.02 mV below ground. Kept.
7. The settle testbench at ss_cold found the select phase shorter: the gate
   of MN10 loads every driver input, and with the line rising sooner the hold
   driver's sense output rises further before the short hold ends, so it falls
   later. A copy of the settle deck with steps of at most 10 ps put the start
   of select 17 to 23 ps later than before. MN12, the pull-down of the sense
   output, went from 0.3 to 0.4 um, which starts select 40 to 45 ps sooner
   than before MN10 in the same copy and delays the sense output's rise by
   8 ps at ss_cold (scratch). Kept. MN10 at 0.8 um left a falling-edge tail of
   0.1 mV below ground in the oxide testbench, so it stays at 1 um.
8. In the stacker, each start switch I4 reaches its output switch gate
   through a 0.5 um PMOS cascode gated at VREFN, so the start switch's drain
   stays above 0.65 V. Kept.

The oxide testbench stepped at its 20 ps print interval. With the fix, one
sample of the hold dummy's line 0.09 mV below ground at the end of a fall gave
1.3201 V, while runs with steps of at most 10 and 5 ps gave 1.3200 V and a
line that never went below ground. The testbench now steps at most 10 ps,
which costs about 40 s of CPU.

Results after the fix, on the circuit of commit 1f5a91f:

.. list-table::
   :header-rows: 1

   * - Run
     - Before (commit 9249fb0)
     - After
   * - oxide, ff_hot
     - 1.3365 V, MN9 gate-drain (1.3368 V at 10 ps steps)
     - 1.3200 V, MN9 gate-drain; then the stacker's S1 at 1.3043 V
   * - oxide, ss_cold_high (crossed)
     - 1.363 V, stacker I4B gate-drain (commit d15f8cd)
     - 1.3200 V, MN9 gate-drain; then the stacker's I2B at 1.3116 V
   * - oxide, ff_hot_wcs (crossed)
     - 1.335 V, MN9 (commit d15f8cd)
     - 1.3200 V, MN9 gate-drain
   * - oxide, ff_hot_low and ss_cold_bcs (crossed)
     - 1.217 and 1.224 V (commit d15f8cd)
     - 1.2003 and 1.2533 V, the new start cascode G4A gate-drain
   * - settle, ss_cold, worst residual
     - 0.0957 LSB (hold)
     - 0.0725 LSB (select), hold 0.0648 LSB
   * - settle, ss_cold, gaps
     - 0.737 to 0.981 ns
     - 0.723 to 0.952 ns
   * - startup, ss_cold, VBST error after 28 cycles
     - 13.3 mV
     - 12.4 mV

MN9 still holds exactly VDDD against a line at 0 V, so at ff_hot the row
reads its limit whenever the line does not go below ground. A clamp gate below
VDDD would give margin, but it is slow at ss_cold (attempt 4), and the oxide
measure would then count the logic behind the clamp.
