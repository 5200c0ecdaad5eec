Crossed corners
===============

The locked corners pair slow devices with the cold end and low supply and
fast devices with the hot end and high supply. Four crossings of the
specification's ranges are kept in ``crossed/corners.toml`` and run outside CI
by ``make crossed``, each block's shortest testbench once at each crossing.

==============  =======  =======  ==========  ============
Corner          Devices  Supply   Temperature Passives
==============  =======  =======  ==========  ============
ss_cold_high    ss       1.32 V   -20 C       wcs
ff_hot_low      ff       1.08 V   100 C       bcs
ss_cold_bcs     ss       1.08 V   -20 C       bcs
ff_hot_wcs      ff       1.32 V   100 C       wcs
==============  =======  =======  ==========  ============

Results
-------

Run on commit d15f8cd (the design of the CI run in the README; only the
documents differ), with ``signoff sim`` of the configurations in crossed/ on
each bench, one thread an ngspice run. The column's own mac testbench was not
run at the crossings, because it takes 40 to 45 CPU minutes a corner.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Block
     - Testbench and figure
     - Result at ss_cold_high, ff_hot_low, ss_cold_bcs, ff_hot_wcs
   * - bitcell
     - memory, read errors
     - 0, 0, 0, 0 (hold errors 0)
   * - readout DAC
     - steps, worst step error (row at most 0.05 LSB)
     - 0.022, 0.020, 0.031, 0.017 LSB
   * - comparator
     - decision, delay from the latch clock (row at most 1.25 ns)
     - 0.75, 0.63, 0.97, 0.50 ns
   * - comparator
     - offset, 5 samples: sigma after auto-zero (row at most 2 mV)
     - 0.27, 1.53, 0.38, 0.75 mV
   * - comparator
     - offset, 5 samples: preamp gain
     - 9.5 to 10.0, 2.2 to 3.1, 8.5 to 8.9, 4.0 to 4.5
   * - boosted rail
     - startup, VBST error after 28 cycles (row at most 20 mV)
     - 6.6, 0.04, 6.2, 0.6 mV (final 1.346, 1.309, 1.337, 1.341 V)
   * - boosted rail
     - oxide, largest device voltage (row at most 1.32 V)
     - 1.363, 1.217, 1.224, 1.335 V
   * - units
     - settle, worst residual and zero-weight offset
     - residual 0.61, 0.019, 0.045, 0.024 LSB; zero-weight offset -0.83,
       -1.30, -0.46, -0.64 LSB (rows at most 0.05 and 0.25 LSB)

Failures
--------

The preamplifier loses most of its gain at fast devices, 100 C and 1.08 V
(2.2 to 3.1 against 8 to 15), and with wcs resistors at 1.32 V (4.0 to 4.5).
The offset after auto-zero still meets its limit there, but it centres at
about -4 mV at ff_hot_low, close to one LSB on the column line. The decision
delay stays within its budget.

The oxide rule was missed at ss_cold_high by the stacker's 0.3 um start
switch I4B (gate-drain 1.363 V), whose kicked gate went below ground in the
first pump cycles, and by the sense clamps of the share and hold drivers
(1.356 V), and at ff_hot_wcs by the sense clamps (1.335 V), as at ff_hot.
The start switches now reach the kicked gates through a PMOS cascode at
VREFN, and no line dips below ground (doc/failures/driver-oxide.rst). The
oxide testbench then gave 1.3200 V at ss_cold_high and ff_hot_wcs (the
column driver's sense clamp, with VDDD on its gate and its line at 0 V),
1.2003 V at ff_hot_low and 1.2533 V at ss_cold_bcs, run on the driver
branch before the simulator options of signoff/column.toml changed. At
ss_cold_high the stacker's other start switch I2B reaches 1.3116 V.

The hold pulse is four delay cells of VDDD logic, while the hold switch's
conductance follows the slow devices and VBST. At ss_cold_high the delay
cells run at 1.32 V and end the hold before a DAC node coming from 0.95 V
has returned to VCM (residual 0.61 LSB, in the hold phase), where ss_cold
gives 0.10 LSB. The zero-weight offset is outside its row at every crossing,
as it is at the locked corners. Both settle rows are already open.

These failures are listed in signoff/pending. Nothing else failed at the
crossings.
