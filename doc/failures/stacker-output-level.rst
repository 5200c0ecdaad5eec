Stacker output level at ss_cold
===============================

Seen in scratch transient runs of the antiphase stacker at ss_cold (two 3 pF
flying capacitors, 25 uA constant load on VBST, references through 100 Ohm):

- With the switch to VCM at 6 um and the switch to VREFP as two 20 um PMOS in
  series (the lower one a cascode at VREFN), VBST settled at 1.23 V. In the
  charge phase the bottom plate stopped 90 mV above VCM and the top plate
  40 mV below VREFP, so each capacitor was charged to about 0.27 V.
- With the switch to VCM at 80 um and the switch to VREFP a single 60 um PMOS,
  VBST settled at 1.35 V, but VREFP supplied 93 uA and VCM took 67 uA for
  25 uA of load.

Cause: near VCM the switch to VCM has only about 0.6 V of gate drive until
VBST is up, so its on resistance set a time constant of several nanoseconds
against the flying capacitor. Once widened, its channel and overlap charge,
moved by a 0.9 V gate kick every cycle, carried about 90 fC a cycle from VREFP
into VCM, and the extra reference current costs VBST twice its drop in VREFP.

Fix: the switch to VCM is 50 um with a 10 um kick capacitor (a kick of about
0.6 V, enough to open it), the switch to VREFP is 80 um and closes one gate
delay after the switch to VCM so that it never holds its gate at 0 V against
a top plate still at VBST, the lift switch is 30 um and the output switch
60 um. A larger flying capacitor (5 pF against 4 pF) raised VBST by under
1 mV and was not kept. The reservoir went from 4 pF to 9 pF: in the start-up
testbench four line edges at once pulled VBST down by 68 mV with 4 pF at
ss_cold, and by 62 mV with 7 pF at ff_hot, where the drivers take the most
charge; with 9 pF the droop is 35 mV at ss_cold.
