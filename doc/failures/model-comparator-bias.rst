Preamp gain of 0.11 after a supply ramp
=======================================

Seen in the first model comparator deck at tt, which ramped the supplies
from zero and released the auto-zero at 6 ns: the preamp's outputs were
still falling by several millivolts a nanosecond, and a 4 mV input step
moved them apart by 0.45 mV after 1.8 ns.

Cause: the preamp's cascode bias is set by small currents into large gates
and takes tens of nanoseconds to settle from power-up, and the outputs were
read while it moved. The same deck with the release at 20 ns still gave 1.4.

Fix: the deck starts from an operating point with DC supplies, as the
offset testbench does. It then gave a gain of 8.43 at tt.
