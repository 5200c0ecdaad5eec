Column line leakage over the search after the boosted switches
==============================================================

The hold testbench at ff_hot, in the clean-clone CI run of commit 3d9b49d,
gave a leakage figure of 0.79 LSB against 0.1 LSB, where the first column
had given 0.056 LSB. The accumulation node of unit 0 moved from 463.2 to
467.7 mV over the 24 ns search (VCM 610.5 mV), and the column line by
3.9 mV. The same run printed a DAC-node change of 231 mV over a
non-overlap gap.

Cause: not isolated yet. The share NMOS are twice their first width (0.6
and 1.2 um) and now have no PMOS beside them, the hold and reset switches
are NMOS only, and the gaps at ff_hot are 0.3 to 0.4 ns. The 231 mV figure
suggests that the testbench's gap measure, written for the first column's
enable lines, no longer brackets a gap of the new sequence, so that figure
is not taken as a leakage figure.

Fix: open. The row stays in signoff/pending. A run of the hold testbench
with the share, reset and hold switches' leakage read separately is the
next step.
