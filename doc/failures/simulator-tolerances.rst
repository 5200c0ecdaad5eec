Power-up stops with looser simulator tolerances
===============================================

The mac testbench took 40 to 45 CPU minutes a corner in the clean-clone CI
run of commit 3d9b49d, which kept CI at 61 minutes. Profile runs of the
first two operations at tt (reset, write and two operations, 283 ns of the
667 ns deck) gave these CPU times on one thread, with other runs beside them:

============================================  ========  ===========  ========
Options                                       CPU       Time points  Rejected
============================================  ========  ===========  ========
gear, default solver (as in CI)               825 s     9,245        2,131
gear, KLU                                     758 s     9,245        2,131
gear, KLU, reltol 2e-3                        578 s     6,543        1,355
gear, KLU, trtol 14 (xtrtol in the deck)      569 s     6,544        1,355
trap, KLU                                     560 s     6,196        1,240
trap, KLU, reltol 2e-3                        443 s     4,409          707
gear, KLU, reltol 3e-3 or chgtol 1e-13        time step too small at power-up
============================================  ========  ===========  ========

KLU gave the same waveforms. Against the first row, the column line at the
settled instants of the two operations moved by at most 0.42 mV (0.07 LSB)
with reltol 2e-3 or trtol 14, by 0.75 mV with trap, and by 1.9 mV with trap
and reltol 2e-3. The matrix load, the evaluation of the PSP transistors, took
88 % of the time, about 16 us a transistor and iteration.

The three looser settings were then tried on the merged column, each run
once with ``signoff sim`` at one corner:

- reltol 2e-3 for every column testbench: the settle testbench stopped at
  ff_hot in its power-up ramp (time step too small at 1.16 ns, node charge);
  the mac testbench ran through at ss_cold and ff_hot with the codes of the
  CI run (before the line driver's pull-up and VREFN filter were merged);
- trtol 14 for every column testbench: the settle testbench stopped at
  ss_cold (2.01 ns, node vcm);
- xtrtol 14 in the two cosimulation decks alone: the mac testbench ran
  through at ss_cold with the codes of the CI run and stopped at ff_hot
  (1.32 ns, node vrefp).

Cause: the supplies and references ramp from zero in 2 ns, and with a looser
truncation test the first steps of the ramp grow until Newton iteration no
longer converges on the kit's transistors.

Fix: the column testbenches keep KLU and the default tolerances, and the
two cosimulation decks (mac and weights) loosen reltol to 2e-3 only once
the supply ramp is over: they stop at 4 ns, before the first clock edge,
and resume with the looser option. Each was run once with ``signoff sim``
beside three other runs:

=====================  ===========  =====================  ==================
Run                    Time points  In the CI run of       Codes
                                    commit d547768
=====================  ===========  =====================  ==================
mac, tt                13,171       17,888                 unchanged
mac, ss_cold           12,513       16,870                 unchanged
mac, ff_hot            13,254       17,587                 unchanged
weights, tt            10,449       14,234                 unchanged
=====================  ===========  =====================  ==================

The power figures moved by at most 0.3 %. The runs' wall times could not
be compared with that CI run, because the machine ran the start-up
testbench 1.6 times slower on the same day (115 s against 71 s). A trtol
of 14 set at the same stop changed nothing: the ff_hot mac run gave the
same time points and figures, so the cosimulation keeps its own trtol.
