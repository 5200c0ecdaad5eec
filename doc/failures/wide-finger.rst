Single wide finger of sg13_lv_pmos
==================================

Seen in an operating point at ss_cold: a 40/0.13 um sg13_lv_pmos drawn as one
finger (ng=1) with 0.81 V of gate drive and 0.19 V across it passed 54 uA,
less than a 10/0.13 um device in the same bias (192 uA). Drawn with ng=4 it
passed 767 uA. A 16 um single finger gave 10 % less than ng=2.

Cause: the kit's PSP model is not meant for fingers that wide; its width
scaling departs from the per-finger figure well before 40 um.

Fix: every device wider than 5 um is drawn with fingers of 5 um or less
(the boosted driver's output PMOS and cascode at ng=4, its input inverters at
ng=2).
