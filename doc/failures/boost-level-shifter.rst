Boosted driver level shifter stuck at ss_cold
=============================================

Seen in a scratch testbench of the first boosted line driver at ss_cold
(VBST held at 1.4 V, one line of eight 2/0.13 um NMOS gates and 8 fF): with
a plain cascoded level shifter (cross-coupled PMOS on VBST, PMOS cascodes at
VREFN, NMOS cascodes at VDDA) neither output node left the middle. One side
sat at 0.75 V and the other at 0.72 V for more than 1 ns, and VBST supplied
about 80 uA through the half-switched pair.

Cause: the PMOS cascode at VREFN lets a pulled node fall only to about
VREFN + |Vtp|, near 0.7 V at ss_cold, so every PMOS on VBST has about 0.65 V
of gate drive. The released side must then be charged by a PMOS barely above
threshold while the other side's latch PMOS, whose gate has leaked down to
about 0.3 V, holds full drive. No width ratio among the four tried resolved
it at ss_cold.

Fix: kick capacitors (cap_cmim 10 x 10 um) from the two input inverters onto
the two level shifter nodes. The falling node goes below the cascode floor at
once, so the latch flips in the input edge and the output PMOS gets about
0.9 V of drive. The node then only drifts lower through its cascode, so the
return kick cannot carry it above VBST. The line edge at ss_cold became 90 ps
rising and 100 ps falling (10 to 90 %).
