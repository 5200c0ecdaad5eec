Comparator memory of the previous input
=======================================

Seen in the recovery testbench (``signoff sim signoff/column.toml recovery``),
which runs eight operations that put a small residue on the column line right
after a large one of the other sign, with every controller output reaching
its column pin as late as the constraints then allowed, 1.33 ns after its
clock edge. The landed comparator read 7 LSB off at all five corners:
operation 5 (D = +50) read 48 against 42 and operation 7 (D = -50) read 15
against 22. The mac testbench, whose outputs arrive 10 ps after the edge and
whose vectors never put a small residue after a large one, read every code
within 1 LSB.

Cause
-----

Three things let a decision depend on the one before it.

- The preamplifier's output pole was 1.2 to 1.5 ns (19 kOhm loads with about
  80 fF), so at the next latch edge its output still held 25 to 30 % of a
  30 mV input. A probe of the extracted comparator alone, a first input
  and then a search of the second trip point, moved that trip point by -12
  to -15 mV after +140 mV on the line and by +8 to +10 mV after -31 mV, at
  tt, ss_cold and ff_hot.
- The decision's metal3 track ran beside the track of hold_n, the floating
  latch input, and coupled 1.0 fF onto it. The SR latch keeps the decision
  into the next comparison, so with the first cause removed the trip point
  still moved by about 2 mV with the previous decision. Removing that one
  capacitor from the extracted netlist took the shift away.
- With the outputs shorted between decisions, a large input still cut one
  side of the pair off: its drain rose by about 75 mV and took about
  0.13 ns (tt) to come back once the input had returned, and the current it
  lacked reached the outputs after the short had opened. The trip point
  then moved by 1.4 to 3.6 mV after 140 mV over tt, ss_cold and ff_hot.

Fix
---

- A PMOS (4/0.13) shorts the preamplifier outputs and an NMOS (4/0.13) the
  drains of the pair from each rising edge of the search until the new trial
  word has moved the column line. The end of the short follows the trial
  word itself: the controller's new output step toggles with every trial
  word and leaves its flop with the dac bits, a latch in the column keeps
  the level that step had before the edge, and the short ends a delay cell
  after the two differ.
- The loads drop 0.3 V (rppd 0.5/14), so that the output common mode stays
  at 0.8 V or more and the PMOS has gate drive at ss_cold. The pair is
  40/0.25 and the cascodes 12/0.25. The output pole is 0.44 to 0.52 ns and
  the gain 4.8 to 6.7 (3.9 to 5.6 at the latch inputs).
- The hold switches are half as wide, because their junctions load the
  storage capacitors in series with the outputs, and the latch's
  cross-coupled NMOS is twice as wide, for the latch offset that the lower
  gain passes on.
- The SR latch is drawn on rows of its own above the StrongARM latch, so
  that no track of the decision runs in the channel of the latch inputs.
- The controller's outputs launched on the rising edge must reach the
  column within 1.0 ns (1.33 ns before), and the flow puts no buffers on
  the ports. The window after the clear is then 0.88 to 0.95 ns.

Tried and not kept
------------------

These were tried in probes of the extracted comparator with the sizes
changed by hand, and with the comparator in the column.

- Pulling both outputs to VDD as the clear: its 0.4 V common-mode step
  reached the column line through the pair (3 mV during the clear) and left
  about -1.3 mV of offset at the latch edge.
- A transmission gate across the outputs at their former common mode of
  0.45 to 0.6 V: at ss_cold neither half conducts there, and the trip point
  still moved by 3 mV with the first input.
- A cascode bias with five or ten times the current, referred to a replica
  of the tail, or tied to the tail by a capacitor: none lowered the memory
  left after the short.
- The drains' equalizer opened an inverter before the output short: the
  memory rose to 0.43 to 0.51 mV and the nominal offset to -1.1 to -1.9 mV.

Results
-------

On commit 65fad72, with every controller output at its pin 1.0 ns after its
edge, the recovery testbench read every code within 1 LSB at all five
corners, and the decision memory testbench put the trip point after 140 mV
within 0.14 to 0.29 mV of that after half an LSB (tt, ss_cold, ff_hot). The
comparator note gives the rest of the figures.
