Auto-zero release on the column line
====================================

Seen in the settle testbench (attempt 7 of the note "Column misses 2 LSB at
ss_cold"): with every weight zero, the open column line stood -3.46 mV
(ss_cold) and -1.67 mV (ff_hot) from VCM just before the column switches
closed (``release_offset_mv`` of ``signoff sim signoff/column.toml settle
--corner ss_cold --out build/work/settle_ss_base -j 1`` and the same at
ff_hot, on commit 96809e4).

Measurement alone
-----------------

A scratch deck, not committed, held the extracted comparator with a 0 V
probe in series with every terminal and wiring capacitor on inp, the
extracted readout DAC at its state in cycle 8, the eight accumulators with
their column switches open, and the 10 fF wire load of the column. Autozero
came through a sg13g2_buf_2 from a 50 Ohm source with 100 ps edges, VCM
through 100 Ohm with its 36 x 36 um decoupling capacitor, and there was no
stacker. The step is the change of inp against VCM from 0.1 ns before the
release to 1.95 ns after it, when the column switches would close.

An AC run of the same pieces gave the column line's capacitance:

.. list-table::
   :header-rows: 1

   * - Capacitance (fF)
     - tt
     - ss_cold
     - ff_hot
   * - readout DAC, open accumulators and wire
     - 580
     - 612
     - 539
   * - comparator input, auto-zero off
     - 145
     - 124
     - 147
   * - each accumulator once its column switch is on
     - 59
     - 63
     - 55

Charge delivered to inp by each part of the first layout (commit 96809e4),
in fC, and the step on the open line:

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_cold
     - ff_hot
   * - NMOS switch and its dummy
     - -1.34
     - -0.87
     - -1.77
   * - PMOS switch and its dummy
     - +0.91
     - +0.55
     - +1.39
   * - wiring to the phase lines
     - -0.76
     - -0.69
     - -0.84
   * - preamp input pair
     - +0.12
     - +0.14
     - +0.11
   * - step on the open line (mV)
     - -1.74
     - -1.33
     - -1.92

A terminal current includes what flows between inp and inn while the other
half of the switch still conducts, so the split between the NMOS and PMOS
parts is approximate; the sum is exact.

The phase lines, each measured from autozero crossing half the supply to
its own half-supply crossing, with its 90 to 10 % (az_late) or 10 to 90 %
(az_late_b) span:

.. list-table::
   :header-rows: 1

   * - Edge (ps)
     - tt
     - ss_cold
     - ff_hot
   * - az_b rises
     - 82
     - 129
     - 59
   * - az_late falls: NMOS switch opens, PMOS dummy closes
     - 176 (131 to 227)
     - 274 (210 to 344)
     - 129 (89 to 176)
   * - az_late_b rises: PMOS switch opens, NMOS dummy closes
     - 243 (209 to 287)
     - 381 (334 to 439)
     - 175 (148 to 212)

Cause
-----

- The NMOS dummy was 3.75 um against half of the 9 um switch, a trim made
  on the schematic, without wiring, against the rest of the release.
- The PMOS dummy turned on with az_late, 46 to 107 ps before az_late_b
  opened the PMOS switch, so VCM supplied part of its channel through the
  switch, and the PMOS switch's own charge then stayed on inp.
- The inp spine ran 0.9 um beside the az_late spine for about 18 um: the
  extraction gave 2.0 fF from az_late to inp against 0.9 fF from az_late_b
  and 0.6 fF from az_b.

Attempts
--------

Each attempt was drawn, extracted with ``signoff extract
signoff/comparator.toml comparator`` and run in the scratch deck at tt,
ss_cold and ff_hot.

1. NMOS dummy at 4.5 um, half the switch (kept). The NMOS part fell to
   -0.09, -0.05 and +0.01 fC, and the step was +0.10, -0.20 and +0.87 mV.
2. A fourth phase inverter (az_last, 2 and 4 um) drives the PMOS dummy, so
   that it closes after the PMOS switch has opened (kept). The step was
   -0.28, -0.30 and +0.04 mV. The spines had moved, and the wiring part
   came to -0.05 fC only because 1.2 fF from az_b and 1.5 fF from az_last
   happened to cancel.
3. The inp spine stands between two spines of inn (kept). No phase line
   then couples more than 0.55 fF into inp, and the wiring part is -0.15
   fC at every corner. The step is -0.04, -0.24 and +0.47 mV (parts below).
4. The NMOS dummy on a fifth inverter, so that it closes after the PMOS
   switch has opened too (scratch netlist only, not kept): -0.05, -0.24 and
   +0.45 mV, no better than attempt 3.

.. list-table::
   :header-rows: 1

   * - Part, attempt 3 (fC)
     - tt
     - ss_cold
     - ff_hot
   * - NMOS switch and its dummy
     - -0.03
     - 0.00
     - -0.01
   * - PMOS switch and its dummy
     - +0.37
     - +0.16
     - +0.66
   * - wiring to the phase lines
     - -0.15
     - -0.14
     - -0.15
   * - preamp input pair
     - -0.24
     - -0.19
     - -0.24
   * - step on the open line (mV)
     - -0.04
     - -0.24
     - +0.47

What is left is the PMOS switch, which leaves 0.16 to 0.66 fC more on inp
than its dummy takes back, more at the faster corners. A larger PMOS dummy would shift
every corner alike and leave that spread. The step also depends on what
drives the column line at the edge: at ff_hot the same comparator gave
+0.11 mV into a 560 fF MIM capacitor to ground and +1.66 mV into one
behind 100 Ohm, as the offset testbench drives it (its
``column_charge_mv``, +0.94 to +1.39 mV over 30 samples). The figures above
hold for the column's own readout DAC and units.

Results
-------

From ``signoff run signoff/comparator.toml -j 2 --out
build/work/comp_run`` on commit 7b520f9: DRC clean, LVS match (67
devices), 402.0 fF of wiring, 5,422 um2, decision delay 0.659, 0.961 and
0.523 ns at tt, ss_cold and ff_hot against 1.25 ns (0.637, 0.960 and
0.504 ns on commit 96809e4).

From ``signoff sim signoff/column.toml offset --corner ss_cold --samples
10 --out build/work/offset_ss_new -j 2`` and the same at ff_hot on the same
layout: offset after auto-zero 0.244 mV sigma at ss_cold and 0.535 mV at
ff_hot, against 0.469 and 0.867 mV from the same commands on a copy of
commit 96809e4. The row's own 30 samples at ff_hot (``signoff sim
signoff/column.toml offset --corner ff_hot --out build/work/offset_ff_nom -j
1``) gave 0.709 mV, against 0.905 mV in the last CI run.

The settle testbench is in the note "Column misses 2 LSB at ss_cold",
attempt 8.
