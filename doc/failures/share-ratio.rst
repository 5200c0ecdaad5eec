Share ratio off balance
=======================

Seen in a single-unit testbench at tt: after the first share the
accumulation node had moved 54.5 % of the way to the DAC voltage instead of
50 %, which bends the bit weights and raises the column gain.

Cause: the DAC nodes carry the reference and VCM switches with their
dummies, and during the share phase every dummy is on, so its gate
capacitance loads the DAC nodes. The accumulation node carried much less.

Fix: a trim capacitor of 6.3 fF (cap_cmim 2.0 x 2.0 um) on the
accumulation node beside the three 12.2 fF units. The ratio measured 50.3 %
with an 8.3 fF trim and the trim was then cut in proportion.
