Readout DAC group charges short when summed from samples
========================================================

Seen in the model testbench's readout deck at tt: the charge of each group,
taken as the trapezoidal sum of the probe current at the simulator's time
points, gave groups of 1, 1.96, 3.92, 7.79, 15.64 and 30.42 units, where the
readout DAC's own row gives steps within 0.05 LSB.

Cause: the currents are large and short at each step and the simulator's
own integration (gear) is not the trapezoidal rule, so a sum over its
sparse time points misses several percent of each step's charge.

Fix: each probe drives a charge meter in the deck, a behavioural current
source equal to the probe's current into 1 pF, which the simulator
integrates with the circuit's own method. The same run then gave groups of
1, 1.994, 3.992, 7.984, 15.96 and 31.90 units. The unit and comparator
decks use meters as well.
