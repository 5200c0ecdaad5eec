Preamplifier gain too low with resistor loads
=============================================

Seen in the offset testbench at tt: a plain NMOS pair with rppd loads reached
a gain of only 6.7, below the 8 that the offset budget needs.

Cause: the output resistance of the short input pair, in parallel with the
load resistors, limited the gain at the bias current that the power budget
allows.

Fix: cascodes of 20/0.25 um above the pair, biased by a long diode on the
tail node. Note that at ff_hot the cascodes keep only about 0.11 V, and the
gain there is 7.3 to 8.4 over the 30 mismatch samples of the offset run.
