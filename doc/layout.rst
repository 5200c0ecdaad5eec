Layout
======

The readout DAC is drawn by ``layout/readout_dac.tcl``, a Magic script that
places the kit's device generators (cap_cmim, sg13_lv_nmos, sg13_lv_pmos)
and paints the wiring in plain boxes. ``make layout`` runs it in batch and
writes ``build/layout/readout_dac.gds``, and ``make layout-png`` draws the
pictures in this folder from that GDS with KLayout. The comparator is not
drawn yet, and the column still simulates its schematic.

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
