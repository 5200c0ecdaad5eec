Boosted driver oxide overshoot at ff_hot
========================================

Seen in a scratch testbench of the boosted line driver at ff_hot (VBST held at
1.4 V, one line of eight 2/0.13 um NMOS gates and 8 fF, input from a kit
buffer with 100 ps edges), with the largest voltage between any two terminals
of each device taken from the waveforms by ``measure/oxide.py``:

- MN3 gate-source 1.41 V: its source (foot_a) dipped to -92 mV when the input
  fell, and the cascode gate sat at VDDA = 1.32 V. MN5 and MN7 showed the same
  at 1.35 V.
- MP3 and MP5 1.34 V: the 10 um kick capacitor on gate_b, which loads only
  the 0.4 um latch PMOS, pushed gate_b down to 63 mV, where it stayed while
  the line was low.
- The input inverters, the sense inverters and the input node itself swung 20
  to 80 mV past 0 V and VDDD.

Cause: the input falls in about 40 ps at ff_hot, and the channel charge of the
input NMOS (MN4) goes to a foot node of a few femtofarads, so any cascode gated
at the supply sees more than 1.32 V. A kick capacitor sized for gate_a, which
carries the output PMOS, nearly doubles the swing of gate_b.

Fix: the three NMOS cascodes are gated from a bias one PMOS diode below VBST
(1.12 V at ff_hot, 0.90 V at ss_cold), set by a long NMOS diode of about
0.1 uA and held by a 150 fF capacitor. A gate at VDDA through a 10 um long
NMOS bleed drew an estimated 0.6 uA a driver from VBST at ss_cold and lowered VBST by
14 mV, so the bleed became a diode. The output NMOS pair was widened from 5 to
9 um to keep the fall at ss_cold near 100 ps. The kick capacitor of gate_a is
7.5 um and that of gate_b 3 um, which keeps gate_b above 0.25 V at ff_hot. In
the oxide testbench gate_b of the hold driver came out of power-up at 79 mV and
stayed there until its first pulse (1.34 V across MP3), so a 1 um PMOS mirrored
from the cascode bias now lifts it to its cascode floor. Two attempts failed
and were not kept: dummy NMOS on the foot nodes gated from the inverted input
(the inverted input moves 20 ps after the dip) and a 7 um kick on both sides
alone (foot dips unchanged).

Open: the sense clamp MN9, gated at VDDD, reads 1.335 V in the oxide
testbench at ff_hot (1.341 V in the scratch testbench). The line dips 21 mV below ground at the start of each
rising edge, when the falling gate of the output NMOS pulls its drain down
through the still conducting cascode. Every CMOS gate on VDDD logic rings past
the rails in the same way (up to 1.515 V inside the kit delay cell), because
the rule equals the ff_hot supply. A dummy NMOS of 3 or 6 um on the node
between the output NMOS pair, gated from the delayed input, moved the dip only
from -20.8 to -20.3 mV and was not kept. The oxide row counts the devices on or
driving a boosted node: those with a terminal on a net reached from VBST
through device channels, where the walk stops at supplies and references and
at the far side of an NMOS cascode or clamp.
