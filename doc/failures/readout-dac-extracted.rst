Readout DAC step error after extraction
=======================================

The first drawn readout DAC passed DRC and LVS, but its extracted netlist
missed the step-error row (``signoff sim signoff/readout_dac.toml steps``):
0.11 LSB at tt with the code held 4 ns, and 2.4 LSB at ss_cold once the line
was sampled 1.9 ns after each code, where the SAR latch fires.

Causes, each read from the extracted coupling of a bottom plate to ``top``:

- The bottom-plate wires in the channels coupled to the top plate at about
  0.003 fF/um, so the low bits, with one long wire for one or two units,
  came out about 1.5 % heavier per unit than bit 5.
- A topmetal1 strap along each column stopped at the first and last rows,
  and the units next to the dummy ring saw less top plate around them.
  Bit 4, then on the two edge columns, was 1 % lighter per unit.
- Tabs of different lengths reached different distances towards the next
  column's top plate.
- The extracted wiring adds 190 fF to bit 5 and 145 fF to bit 4, as much as
  their units, and the drivers sized for the units alone settled bit 5 with
  a time constant near 0.75 ns at ss_cold.

Fix: metal5 on vss over each channel between the tabs, a topmetal1 pad and
topvia2 on every unit with topmetal2 over the whole column, tabs of one
length, a bit table in which each bit has half as many unit sides on the
ring as it has units, and drivers of 6.6/13.2 um (bit 5) down to
0.5/1.0 um (bit 0) in fingers. The per-unit coupling then lies between 0.262
and 0.281 fF for every bit, and the step error is 0.016, 0.046 and 0.017 LSB
at tt, ss_cold and ff_hot.
