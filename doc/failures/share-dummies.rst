Offset from the share switch dummies
====================================

Seen in a single-unit testbench at tt: with a zero weight, the accumulation
node fell about 4 mV each share cycle and ended 8 mV below VCM after three
bits.

Cause: half-width antiphase dummies sat on the accumulation side of each
share switch. When the switch closes, its channel charge is taken from the
joined DAC and accumulation nodes, and when it opens half returns to each
side, so the switch alone leaves no net charge on the accumulation node.
The dummies broke that balance: each returned its channel charge to the
joined nodes at turn-on but took it back from the accumulation node alone
at turn-off. The PMOS dummies dominated, so the error was negative.

Fix: the share switches have no dummies. The same testbench then gave
-1.3 mV after three bits with a zero weight.
