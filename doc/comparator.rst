Comparator
==========

The comparator decides whether the column line (inp) is above VCM (inn). A
cascoded NMOS preamplifier drives a StrongARM latch through two output offset
storage capacitors, and an SR latch of NAND gates holds the decision through
the reset phase. The preamplifier and the latch are xschem leaves
(``xschem/preamp.sch``, ``xschem/latch.sch``), and ``spice/comparator.spice``
joins them with the capacitors, the autozero switches and their clock
inverters.

While autozero is high, a transmission gate ties inp to inn, so the column line
is held at VCM, and the latch-side plates of the storage capacitors are held at
inn and shorted to each other. The capacitors then store the preamplifier's
output offset. The hold switches open on the falling edge of autozero, and the
column switch opens two inverter delays later, so the channel charge of the
column switch reaches the latch as input signal and is not stored. The latch
offset is not cancelled and is divided by the preamplifier gain.

Each half of the column switch has an antiphase dummy of half its width on
inp, and each dummy turns on only after its own switch is off: the NMOS
switch opens on az_late and its dummy closes on az_late_b, the PMOS switch
opens on az_late_b and its dummy closes on az_last, one inverter later. The
metal4 spine of inp runs between two spines of inn, so that the phase lines
couple less than 0.6 fF each into the column line. The release then moves
the open column line by -0.24 to +0.47 mV over the three corners (failure
note "Auto-zero release on the column line").

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp
     - input
     - column line, about 560 fF with the units and the readout DAC
   * - inn
     - input
     - VCM, 0.6 V, also the latch-side hold bias
   * - autozero
     - input
     - high: column line held at VCM, preamplifier offset stored
   * - latch
     - input
     - high: latch evaluates; low: latch resets
   * - ibias
     - input
     - 20 uA sunk into a diode NMOS
   * - decision
     - output
     - 1 when inp is above inn, held while latch is low
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L, um)
     - Reason
   * - preamplifier pair
     - 20/0.25, 4 fingers
     - about 2 uA/um, so VGS stays under 0.42 V at ss_cold
   * - cascodes
     - 20/0.25, 4 fingers
     - restore the gain that the pair's own output resistance takes from resistor loads
   * - cascode bias diode
     - 0.2/2 on the tail node, 2 uA
     - sets the pair drain from the tail node, so it follows the input common mode
   * - tail and bias diode
     - 40/1 and 10/1
     - 80 uA tail from the 20 uA input
   * - loads
     - rppd 0.5/36
     - gain of 10.6 at tt at the first latch edge
   * - storage capacitors
     - cap_cmim 11.5 x 11.5, about 200 fF
     - several times the latch input capacitance (estimate), to keep the attenuation into the latch small
   * - latch input pair
     - 4/0.5
     - 2 um2 of gate per device for the latch offset
   * - latch regeneration pairs
     - 1/0.25
     - longer than minimum for matching
   * - latch output buffers
     - 0.5/0.13 and 1/0.13
     - keep the SR latch state from loading the two regeneration nodes unequally
   * - column switch
     - NMOS 9/0.35, PMOS 18/0.13
     - settles the 560 fF line within about two cycles at ss_cold
   * - column switch dummies
     - NMOS 4.5/0.35, PMOS 9/0.13
     - half of each switch, so that each takes back the half of its switch's channel and overlap charge that lands on the column line
   * - hold switches
     - NMOS 2/0.35, PMOS 4/0.13
     - with the short between the plates, a differential time constant under 1 ns at ss_cold (estimate)

Testbench
---------

``benches/offset.sp`` loads inp with a 560 fF cap_cmim, which is driven through
100 ohm as the readout DAC would drive the line. VCM comes through 100 ohm with
about 2 pF of decoupling, and IBIAS from a 20 uA source with 1 MOhm output
resistance. Autozero is high for two 4 ns cycles. The input moves by vin 0.2 ns
after the fall of autozero, and the latch is high for 2 ns from half a cycle
after that fall. A ten-step successive approximation finds the trip point and
prints it as the input difference at the latch edge (offset_az_mv), so the
column switch charge is not counted as offset. Every run keeps its mismatch
sample across alterparam and reset.

The latch offset is found by a second search, in the same runs, on a separate
latch instance whose inputs are driven at VCM plus and minus half the trial
voltage. Its mismatch draw is not the comparator latch's own, but the two draws
have the same distribution and are independent of the preamplifier offset, so
the sigma of offset_raw_mv is not changed. offset_raw_mv is the latch offset
less the differential voltage stored on the capacitors at release, divided by
the preamplifier gain. The gain is measured in the same run from the first two
search steps (0 and 16 mV), at the latch edge 1.8 ns after the input step, so
it includes incomplete settling.

A last run applies half an LSB (2.9 mV) past the trip point for the decision
delay, and throws the column line 0.2 V below VCM at the start of autozero for
the settling figure.

Results
-------

Runs: nominal, the offset testbench at each corner without mismatch; mismatch,
the offset testbench with 30 fixed-seed samples at ss_cold and ff_hot. All
leaves are schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - offset after autozero, sigma (mV)
     - not run
     - 0.53
     - 1.05
     - mismatch
   * - offset after autozero, mean (mV)
     - 0.16 (nominal)
     - 0.32
     - 0.16
     - mismatch, tt nominal
   * - offset before autozero, sigma (mV)
     - not run
     - 3.2
     - 2.9
     - mismatch
   * - latch offset, sigma (mV)
     - not run
     - 6.0
     - 7.4
     - mismatch
   * - preamplifier gain at the latch edge
     - 10.6
     - 11.3 to 12.1
     - 7.3 to 8.4
     - nominal (tt), mismatch
   * - decision delay from the latch edge at 2.9 mV overdrive (ns)
     - 0.38
     - 0.48
     - 0.30
     - nominal
   * - power with IBIAS (uW)
     - 143
     - 114
     - 178
     - nominal
   * - column switch charge on the line (mV)
     - -1.3
     - -1.5
     - 0.03
     - nominal
   * - column line error one cycle after a 0.2 V throw (mV)
     - -0.009
     - -4.0
     - -0.003
     - nominal

Open items
----------

The offset after autozero meets the specification's 2 mV at both corners, but
at ff_hot it is above the 0.6 mV design target. There it follows the stored
preamplifier offset (correlation 0.48, 0.023 mV per mV stored) as well as the
latch offset over a gain near 8. The cause of the stored-offset term has not
been found.

The preamplifier gain at the first latch edge falls below 8 in some ff_hot
samples. At ff_hot the cascodes have about 0.11 V of drain-source voltage, so a
larger load resistor lowers the gain there instead of raising it.

At ss_cold the column line is 4 mV from VCM one cycle after a 0.2 V throw, so it
settles within two cycles rather than one.
