Logic supply fixed at 1.2 V in the column testbenches
=====================================================

The mac, weights and hold testbenches set ``.param vddd=1.2`` after the
corner's own ``.param vddd``, and ngspice keeps the last definition. Every
corner of the first column therefore ran its control-line buffers, its
non-overlap generator and the controller's bridges at 1.2 V, while the
analog supply followed the corner. The figures published for ss_cold,
sf_cold, ff_hot and fs_hot with the first column came from that supply. It
was seen in a run deck of the boosted rail's testbench, where both
definitions stood one after the other, and a three-line ngspice deck
printed 1.2.

Fix: the testbenches no longer define vddd, so the corner's value (1.08 V at
the cold corners, 1.32 V at the hot ones) reaches every logic supply. The
settle testbench prints the level it sees (vddd_level) as a check.
