Layout
======

The readout DAC and the comparator are drawn by ``layout/readout_dac.tcl``
and ``layout/comparator.tcl``, Magic scripts that place the kit's device
generators (cap_cmim, rppd, sg13_lv_nmos, sg13_lv_pmos) and paint the wiring
in plain boxes. ``make layout`` runs them in batch and writes
``build/layout/CELL.gds``; ``layout/extblock.py`` then adds the EXTBlock
marker that Magic leaves out around each rppd. ``make layout-png`` draws the
pictures in this folder from those files with KLayout. The column simulates
both blocks from their extracted netlists.

Readout DAC
-----------

The 64 units (cap_cmim 2.0 x 2.0 um, the least plate that Magic's generator
draws) sit in an 8 x 8 array at a pitch of 6.2 um by 4.0 um inside a ring of
36 dummy units whose plates are both on vss. The column line (``top``) is
reached by a topmetal1 pad and a topvia2 on each unit and a topmetal2 strap
over each column, which joins a topmetal2 bus above the ring. The top plate
never crosses a channel.

Each unit's bottom plate has a metal5 tab into the channel on its right,
where a metal4 wire for each bit in that column runs down past the ring to
seven metal3 buses. Metal5 on vss covers the channel between the tabs and
is tied to the ring by a metal4 wire of its own. Below the buses, the
bottom-plate drivers stand in one row of PMOS (sources on vrefp, in an
n-well tapped to vdd) and one row of NMOS (sources on vrefn, or vcm for the
half-LSB unit), with a substrate tap on vss.

The bit table is point-symmetric about the array's centre, so every bit's
centroid is the centre. The units beside the dummy ring couple slightly less
to the top plate, so each bit has half as many unit sides on the ring as it
has units (a corner counts twice). Top row first, column 0 on the left, with
h for the half-LSB unit:

.. list-table::
   :header-rows: 0

   * - 5
     - 4
     - 3
     - 5
     - 5
     - 2
     - 4
     - 5
   * - 4
     - 5
     - 4
     - 5
     - 3
     - 4
     - 5
     - 4
   * - 5
     - 5
     - 3
     - 5
     - 5
     - 2
     - 5
     - 5
   * - 1
     - 4
     - 5
     - 0
     - 5
     - 5
     - 4
     - 3
   * - 3
     - 4
     - 5
     - 5
     - h
     - 5
     - 4
     - 1
   * - 5
     - 5
     - 2
     - 5
     - 5
     - 3
     - 5
     - 5
   * - 4
     - 5
     - 4
     - 3
     - 5
     - 4
     - 5
     - 4
   * - 5
     - 4
     - 2
     - 5
     - 5
     - 3
     - 4
     - 5

Drivers, each an NMOS and a PMOS of nf = 1 fingers placed side by side:

.. list-table::
   :header-rows: 1

   * - Net
     - NMOS
     - PMOS
     - Load, units and extracted wiring
   * - bottom5
     - 3 x 2.2 um
     - 3 x 4.4 um
     - 32 units, 192 fF
   * - bottom4
     - 2 x 2.1 um
     - 2 x 4.2 um
     - 16 units, 145 fF
   * - bottom3
     - 2 x 1.2 um
     - 2 x 2.4 um
     - 8 units, 89 fF
   * - bottom2
     - 1.2 um
     - 2.4 um
     - 4 units, 39 fF
   * - bottom1
     - 0.8 um
     - 1.6 um
     - 2 units, 31 fF
   * - bottom0
     - 0.5 um
     - 1.0 um
     - 1 unit, 17 fF
   * - bottom_half
     - 0.5 um (to vcm)
     - 1.0 um
     - 1 unit, 14 fF

The loads are from the extraction of the drawn driver sizes before their
last change (``signoff extract signoff/readout_dac.toml``).

.. image:: readout_dac_layout.png

Results
-------

From ``signoff run signoff/readout_dac.toml -j 2`` on commit 5ddfb39, which
ended in SIGNOFF PASS in 32 s (58 s of CPU time):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS
     - 80 devices and 13 ports match
   * - Wiring capacitance
     - 455.6 fF
   * - Area
     - 4247 um2
   * - Worst step error, extracted (testbench ``benches/readout_dac.sp``)
     - 0.016 LSB at tt, 0.046 LSB at ss_cold, 0.017 LSB at ff_hot, against 0.05 LSB
   * - Planted fault, a bit-5 unit on the bit-4 wire
     - caught by LVS

The testbench resets the column line to VCM, holds the half-LSB unit at
VREFP as in the search, steps the code from 0 to 63 every 4 ns and reads
the line 1.9 ns after each step, where the latch would fire. The step error
is each step over the mean step, less one. The bound of 0.05 LSB is the
smallest line of the typical error budget (share-ratio imbalance and
settling each take 0.05 LSB), because the DAC's systematic step error adds
to the analog error at every code near a major transition. The mismatch of
the units (about 0.05 LSB sigma at mid code) is not in this figure.

Comparator
----------

The comparator is one drawn leaf: the preamp, the two storage capacitors,
the auto-zero switches and their phase inverters of ``spice/comparator.spice``,
the clear's inverter, and the StrongARM latch with its SR latch. Every
transistor is drawn as single fingers of the kit's generator, with its gate
contact on top, in nine rows from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - 0, pmos
     - the clear's PMOS across the preamp outputs, alone at the centre
   * - 1, nmos
     - preamp pair, 4 + 4 fingers of 10 um interdigitated ABBAABBA with a
       dummy at each end, the equalizer of the pair drains, and the cascodes
       (3 um fingers) in the same order
   * - 2, nmos
     - tail (8 fingers), bias diode (2 fingers), M10 and the cascode diode M7
   * - 3, nmos
     - four phase inverters, the clear's inverter, column switch and its
       dummy, hold and short switches
   * - 4, pmos
     - the same switches' and inverters' pmos halves, and the bias pair M8
       and M9
   * - 5, nmos
     - latch: pair of 2 + 2 fingers of 4 um, ABAB about the two tail fingers
       with a dummy at each end, cross-coupled nmos and the first buffer
   * - 6, pmos
     - latch precharge, cross-coupled pmos and the first buffer
   * - 7, nmos
     - SR latch and the second buffer
   * - 8, pmos
     - SR latch and the second buffer

Sources and drains drop in metal2 to a channel of metal3 tracks below their
row, gates rise to the channel above, and a net on more than one track runs
on a metal4 spine beside its tracks. The spine of the column line (``inp``)
stands between two spines of ``inn``, which keep the phase lines off it.
Tracks whose reach is apart share a level. The four latch rows are mirror
images about the block's centre line, devices, tracks and spines alike, with
the latch clock and tail spines on that line; vdd and vss run on a spine at
each side of the block. Each row has a substrate or well tap at both ends.
The SR latch has rows of its own, so that no track of ``decision``, which
keeps its level into the next comparison, runs in the channel of the latch
inputs; beside ``hold_n`` it coupled 1 fF onto that floating node.

The clear's row lies below the preamp, so that the spines of the outputs run
only from the storage capacitors to the cascodes. The two rppd loads (14 um
bars) lie below the rows, each output terminal beside its spine, and below
them the two storage capacitors (cap_cmim 11.5 x 11.5 um) sit side by side,
mirrored about the centre line. Each bottom plate (``amp_p``, ``amp_n``) is
reached from a metal4 spine under the plate; each top plate (``hold_p``,
``hold_n``) leaves by a topmetal1 tab on its outer side. The ports are
labelled on metal4 at the top of their spines. The block is 43.9 x 156.9 um.

.. image:: comparator_layout.png

Comparator results
------------------

From ``signoff run signoff/comparator.toml -j 2`` on commit 65fad72, which
ended in SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS
     - 72 devices and 9 ports match
   * - Wiring capacitance
     - 419.3 fF
   * - Area
     - 6888 um2
   * - Decision delay from the latch clock, extracted (``benches/comparator.sp``)
     - 0.632 ns at tt, 0.951 ns at ss_cold, 0.497 ns at ff_hot, against 1.25 ns

The testbench auto-zeroes the comparator as the offset testbench does, finds
the trip point of the first decision by an eight-step search, and then moves
the column line half an LSB above it for a decision at 10 ns and half an LSB
below it for one at 14 ns, with the preamplifier cleared until 0.6 ns before
each latch edge. The figure is the slower of the two, from the latch clock
crossing half the supply to ``decision`` crossing it. The bound is the whole
SAR loop's budget at ss_cold (buffer, regeneration, SR latch and register
setup).

The offset rows of ``signoff/column.toml`` on the extracted comparator, from
``signoff sim signoff/column.toml offset --corner ss_cold,ff_hot --samples
30`` on commit 65fad72:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - offset after auto-zero, sigma (at most 2 mV)
     - 0.557 mV
     - 0.989 mV
   * - offset after auto-zero, range of 30 samples
     - -1.04 to 0.84 mV
     - -2.64 to 1.38 mV
   * - offset before auto-zero, sigma
     - 1.84 mV
     - 2.07 mV
   * - preamp gain at the latch edge
     - 5.28 to 5.87
     - 3.85 to 4.17
   * - decision delay of the offset testbench
     - 0.77 to 0.81 ns
     - 0.43 to 0.45 ns

The offset after auto-zero is not centred on zero (see the failure note
"Comparator after extraction"). The preamp gain is below the 8 to 15 of the
architecture, because the loads drop only 0.3 V so that the clear's PMOS has
gate drive at ss_cold (comparator note). The lone latch of the offset
testbench, whose offset enters the figure before auto-zero, is still
simulated from ``build/netlist/latch.spice``, since no layout of the latch
alone exists.
