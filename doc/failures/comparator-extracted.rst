Comparator after extraction
===========================

The first drawn comparator passed DRC and LVS, but its extracted netlist
failed the offset testbench (``signoff sim signoff/column.toml offset
--corner ss_cold``): the decision stayed between the rails at the read time
and no trip point was found. Its latch nodes carried 45 to 52 fF of wiring
against the schematic's 1 fF, because every net ran on a metal4 spine right
of the rows and on tracks across the whole block to reach it.

Placing each spine beside its own tracks, packing tracks whose reach is
apart onto one level, and giving the latch rows of its own brought the latch
nodes to 10 to 17 fF. The decision delay of the offset testbench was then
1.0 to 1.05 ns at ss_cold against 0.47 to 0.50 ns on the schematic, so every
latch width was doubled (input pair 8 um, cross-coupled pairs 2 um, tail
4 um, SR latch 2 um and 1 um), which gave 0.72 to 0.75 ns.

The decision testbench (``signoff sim signoff/comparator.toml decision``)
then failed to flip at tt and ff_hot for an input half an LSB below zero:
the latch itself had about 12 mV of offset, from an imbalance of about 1 fF
between its drain nodes, which auto-zero does not remove. Mirroring the latch
rows, their tracks and spines about the centre line, with the input pair as
ABAB about the tail and vdd and vss on a spine at each side, brought the
systematic offset after auto-zero at tt from -1.79 mV to 1.37 mV
(``--samples 0``), and the testbench now searches the trip point before it
measures the delay.

The drain nodes still differed: ``l_drain_p`` coupled 3.2 fF to the latch
tail and 1.4 fF to vdd, ``l_drain_n`` 1.9 and 0.7 fF, because the two nets
cross the centre and so take neighbouring track levels. Over 30 samples the
offset after auto-zero then lay between 0.14 and 2.32 mV at ss_cold and
between 1.00 and 4.85 mV at ff_hot: its sigma (0.48 and 0.92 mV) met the
2 mV limit, but its mean was up to half an LSB. A capacitor of 2.95 fF added
by hand to ``l_drain_n`` in the extracted netlist moved the trip point of
the decision testbench at tt from 3.44 mV to 0.06 mV of drive, so the
imbalance of the drain nodes was the cause.

Fix: the ``l_drain_n`` track below the latch runs on 7 um past its last
drop. The trip point of the decision testbench (in drive, about 1.25 times
the line) is then 1.19, 0.44 and -1.31 mV at ss_cold, tt and ff_hot, against
3.06, 3.44 and 3.94 mV before. The rest differs between corners, so a latch
layout whose drain nodes are mirror images in height as well is still the
better cure.
