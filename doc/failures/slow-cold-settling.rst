Column misses 2 LSB at ss_cold
==============================

Seen in the mac testbench at ss_cold: codes 62, 4, 32, 8, 40, 21, 37 and 26
against 63, 0, 32, 4, 40, 24, 39 and 27, a worst error of 4 LSB. The other
corners were within 1 LSB and tt had no error. The row stays open in
signoff/pending.

Cause: at ss_cold (1.08 V, -20 C) both halves of a transmission gate are
nearly off between 0.5 and 0.65 V. A gate of 1 um NMOS and 1 um PMOS
measured 64 kOhm at 0.6 V against 7.4 kOhm at tt (a DC sweep of one gate at
both corners). The VCM switches of the DAC nodes, the share switches and
the column switches all work near VCM, so with widths of 0.6 to 1.2 um their
time constants approach a phase. During the search the column line was
seen still moving at the latch edge, because each readout DAC step had to
reach the eight accumulation capacitors through 0.6 um column switches.

Attempt 1: every switch near VCM five times wider (VCM gates 3 and 6 um,
share gates 3 and 6 um, column gates 6 um, reset 2 um), with the dummies
scaled in proportion. A single unit with a zero weight then ended 23 mV
below VCM at tt, and its DAC nodes 45 mV below VCM at ss_cold, because the
channel charge of the wider gates swamps the 12 fF DAC capacitors and the
dummies no longer cancel it with the slower gate edges. The change was
reverted.

Attempt 2: only the VCM gates of the DAC nodes widened 2.7 times (1.6 and
3.2 um) with their drivers 2.5 times stronger, dummies in proportion. In a
single-unit testbench with three activation bits, the error for w = -2 went
from -17 to -13 mV at ss_cold, but the error for w = +1 grew from +7 to
+9 mV there and the zero-weight offset at ff_hot from -1.5 to -13 mV. The
share gates, which also sit near VCM, were not changed. The change was
reverted.

Next: the sizing of these switches against the DAC capacitance, and the
column switch timing, are taken up with the corner work.

Boosted gate rail, first cut
----------------------------

The NMOS halves of the hold, share, reset and column switches were moved to
boosted lines (0 to 1.4 V), the per-bit VCM switch became a hold pulse at the
start of each charge cycle, and the hold and reset switches lost their PMOS
halves, because their source is VCM or lower and the boosted NMOS keeps at
least 0.8 V of gate drive there. C1, C2 and Cacc were rescaled for the 2.0 um
readout unit: an AC run of the leaves at tt gave 19.2 and 38.3 fF on the DAC
nodes and 57.5 fF on the accumulation node, against 57.8 fF for
Cw/Cu = 64/21.

Attempt 3, with a bench-side stand-in for the rail and the drivers (not
committed), settle testbench at ss_cold: the hold line was high for about
0.27 ns, and a DAC node at 0.96 V was still 0.19 V from VCM when the hold
ended (residual 1.96 LSB). One more delay cell in the hold pulse generator
brought the worst residual to 0.54 LSB, still in the hold phase. The charge
and share phases settled to 0.005 and 0.002 LSB. Eight units at w = 0 left
the column line 1.5 LSB low (accumulation node -13 mV), and gaps were 0.46
to 0.60 ns. The mac testbench at tt with the same stand-in, before the extra
delay cell, gave codes 63, 0, 32, 3, 40, 22, 39, 26 (worst error 2 LSB).
Moving the p half of the share switch inside the boosted n half did not
change the zero-weight offset.

Attempt 4, the same with the line driver of the rail work in place of its
stand-in: the hold line's falling edge was not found in every cycle, the gaps
grew to 0.75 ns and more, and the run took 2 min 14 s of CPU. The hold
timing with the real driver is open.

Attempt 5: each injection measured alone, eight units at w = 0, with the line
drivers of the rail work and a bench-side stand-in for VBST (a 2 pF
reservoir behind 500 Ohm), probe runs of the settle testbench at tt and
ss_cold. Two faults in the line timing, not in the switches, gave most of the
offset of attempt 3:

- the hold pulse was timed from the charge request by a fixed delay of about
  0.7 ns, but with the real drivers the share line's sense output falls 0.66
  ns (tt) and 1.0 ns (ss_cold) after the clock edge, so the hold line never
  rose in cycles 4 and 6 and the DAC nodes were not returned to VCM after the
  first share;
- the hold dummy's driver was fed by an inverter one stage ahead of the hold
  driver's buffer, so its line crossed 0.7 V 40 ps before the hold line had
  fallen to 1.05 V (tt), and VCM supplied part of the dummy's channel.

With the hold line high, its turn-off alone left -35 mV on a DAC node (tt)
before the dummy turned on. The reset left -9.9 mV (tt) and -8.4 mV
(ss_cold) on the accumulation node, a share moved it by -0.6 to +0.6 mV, and
the column switches moved the column line by about -1 mV (tt). The
comparator's auto-zero release moved the open column line by -2.5 mV (tt)
and -4.4 mV (ss_cold) before the column switches closed.

Fix: select is armed three delay cells after the hold driver's input rises
and stays armed to the end of the charge cycle, so the hold keeps its width
however late the share ends. The hold dummy's driver is fed by a NOR of the
hold input and a buffered copy, so the dummy turns on only after the hold
has cut off. Select also waits for that buffered copy, because at ss_cold
the driver's sense output does not rise within a pulse this short and
therefore cannot guard it. The reset switch gained a half-width dummy on its
own antiphase boosted line, ordered as the hold dummy is. In the probe at tt
the hold then leaves -0.4 to +1.7 mV on a DAC node and the reset -0.3 mV.

Settle testbench with the stand-in (unit 0 to VREFP and unit 1 to VREFN in
one run): at tt worst residual 0.029 LSB, zero-weight offset -0.31 LSB
before the reset dummy; at ss_cold worst residual 0.069 LSB (the column
switches at the latch edge of cycle 11, where the column line still moves by
about 15 mV/ns), hold 0.041 LSB, zero-weight offset -0.27 LSB with the reset
dummy, of which the auto-zero release gives about -0.35 LSB. 1 min 46 s of
CPU a corner.

Attempt 6: at ss_cold the worst residual of attempt 5 was the column
switches, whose accumulation nodes lagged the moving column line by 0.75 mV
at a latch edge. The column switches and their dummies were widened from 1.5
to 2.5 um. The reset dummy, which is on while the unit works, and the wider
column switches added 2.0 fF to the accumulation node (58.65 fF at tt with
the reset dummy alone, read by an AC run of the leaves), so the trim plate
went from 2.50 to 2.15 um: 57.77 fF at tt, 62.72 at ss_cold and 52.84 at
ff_hot. Settle testbench with the stand-in at ss_cold: worst residual 0.049
LSB, zero-weight offset -0.34 LSB (auto-zero release -4.1 mV on the open
column line, accumulation node -1.7 mV). Before the trim, the mac testbench
at tt with the stand-in and the reset dummy gave codes 63, 0, 32, 3, 40, 24,
39, 27 (operation 3, D = -147, one low, with the accumulation node 1.5 %
large).

With the stacker of the rail work in place of the stand-in, the settle
testbench is not valid yet: VBST was 0.92 V (tt) and 0.82 V (ss_cold) at
the first charge cycle and reached 1.37 and 1.27 V only by the search.

Mac testbench with the stand-in for VBST and the real line drivers, after
attempt 6: codes at tt 63, 0, 32, 3, 39, 24, 39, 27 and at ss_cold 63, 0,
31, 4, 40, 24, 39, 27 against 63, 0, 32, 4, 40, 24, 39, 27 (worst 1 LSB at
both). A scratch copy with the 1.5 um column switches and a 2.38 um trim
plate (57.76 fF at tt) gave 63, 0, 32, 3, 40, 24, 39, 27 at tt and 63, 0,
31, 3, 40, 24, 39, 27 at ss_cold. With the stacker, the mac testbench at tt
gave 63, 0, 31, 3, 41, 24, 39, 28, drew 0.64 mW against 0.23 mW with the
stand-in and took 25 min 45 s of CPU. Operation 3 (D = -147) and operation
4 (D = +42) sit exactly on a code, so they read low once the column line is
about half an LSB low. Open: the zero-weight offset at ss_cold, which the
comparator's auto-zero release dominates, and the stacker's start-up.

Attempt 7, the whole column with the final stacker, the extracted comparator
and readout DAC, the logic at the corner's own supply (see the note on the
logic supply fixed at 1.2 V) and 32 cycles of reset, settle testbench
(``signoff sim signoff/column.toml settle --corner ss_cold,ff_hot``): with the
hold of three delay cells the worst residual at ss_cold was 0.33 LSB, in the
hold phase (a DAC node coming from 0.95 V ended 47 mV from VCM), because the
delay cells and the drivers at 1.08 V leave the boosted hold line high for
too short a time. Four delay cells gave 0.10 LSB (hold) and 0.029 LSB
(charge). Five gave a hold residual under 0.02 LSB but left the charge phase
0.58 LSB short, so four were kept. The zero-weight offset was -0.41 LSB at
ss_cold and -0.96 LSB at ff_hot in the bench's own LSB (the half-LSB step,
9.5 and 3.3 mV at the two corners, which differ because the step is read
while the column line still settles). Most of it is the extracted
comparator's auto-zero release, which moves the open column line by -3.5 mV
(ss_cold) and -1.7 mV (ff_hot), and the accumulation nodes, -2.9 and
-0.5 mV from VCM. Both rows stay open. A wider hold NMOS, and dummies on
the comparator's input switch balanced against the extracted layout, are
the next changes.

Attempt 8: the comparator's auto-zero release, balanced as the note
"Auto-zero release on the column line" describes (NMOS dummy at half
width, PMOS dummy on a fourth inverter, the inp spine between two spines of
VCM), moves the open column line by -0.24 mV (ss_cold) and +0.47 mV
(ff_hot) in a deck of its own, against -1.33 and -1.92 mV before. In the
settle testbench the open line's reading went from -3.46 to -2.44 mV
(ss_cold) and from -1.67 to +0.74 mV (ff_hot).

The same runs showed that the testbench's lsb was wrong. It was twice the
step of the half-LSB dummy, read 0.05 ns before and 1.5 ns after its edge,
and came out 9.55 mV (ss_cold) and 3.26 mV (ff_hot), because VCM and the
references jump by up to 13 mV twice a cycle and relax over up to 1 ns,
and the two readings fall at different points of that ripple. (At
ss_cold the half-LSB unit's bottom plate also sat at 0.68 V instead of VCM
before its edge, see below.) The testbench now runs the zero-weight case
once more with dac3 raised at the dummy's edge and takes an eighth of the
difference of the column line between the two runs just before the first
latch edge, where the ripple is the same in both. That reads 4.46 and
4.28 mV on the first layout and 4.43 and 4.25 mV on the balanced one.

.. list-table::
   :header-rows: 1

   * - zero_offset_lsb
     - ss_cold
     - ff_hot
   * - first layout, old lsb (attempt 7)
     - -0.410
     - -0.955
   * - first layout, new lsb
     - -0.878
     - -0.728
   * - balanced release, old lsb
     - -0.335
     - -0.490
   * - balanced release, new lsb
     - -0.739
     - -0.382

Runs: ``signoff sim signoff/column.toml settle --corner ss_cold --out
build/work/settle_ss_new -j 1`` and the same at ff_hot on commit 167eb16
with two lines added that also printed the old lsb, and the same deck on
a copy of commit 96809e4 for the first layout. That deck took the dac3
step with its sign, downward, so its lsb and the new-lsb figures came out
negated. Commit b623701 takes the step's size, and the deck of commit
6404906 gave -0.739 and -0.382 LSB (``--out build/work/settle_ss_final``
and ``settle_ff_final``). The row stays open.

What is left is not the comparator. The numerator is still the column line
against VCM at one instant, 0.05 ns before the dummy's edge: -3.27 mV
(ss_cold) and -1.62 mV (ff_hot). At ff_hot that instant falls about 1 ns
into the relaxation after a VCM jump, and a saved run of the zero-weight case
showed the column line against VCM moving from -6.1 to -1.4 mV over the
last 1 ns before the edge. At ss_cold the accumulation nodes end -2.88 mV
from VCM, about -1.2 mV on the column line. Neither the source of the VCM
jumps (the stacker's transfers were not isolated) nor the half-LSB unit's
bottom plate, whose VCM switch is an NMOS gated at 1.08 V and so sits in
the dead zone at ss_cold, was changed here.
