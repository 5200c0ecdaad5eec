Comparator
==========

The comparator decides whether the column line (inp) is above VCM (inn). A
cascoded NMOS preamplifier drives a StrongARM latch through two output offset
storage capacitors, and an SR latch of NAND gates holds the decision through
the reset phase. The preamplifier and the latch are xschem leaves
(``xschem/preamp.sch``, ``xschem/latch.sch``), and ``spice/comparator.spice``
joins them with the capacitors, the autozero switches, their clock inverters
and the inverter of the clear.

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
couple less than 0.6 fF each into the column line.

Clear
-----

The SAR has no redundancy, so a decision must not carry any part of the one
before it. While clear_n is low, a PMOS shorts the preamplifier outputs and
an NMOS shorts the drains of the input pair. The column holds clear_n low
from each rising edge of the search until a delay cell after the
controller's step output has toggled, which it does with each new trial
word, so the clear covers the latch reset and the move of the column line
however late the word arrives. A large input cuts one side of the pair off
and lifts its drain; the second short brings that side back during the
clear, where it would otherwise push the outputs after the release. The
preamplifier then settles from the same state before every latch edge, in
the window that the column leaves after the clear: 0.88 ns at ss_cold,
0.92 ns at tt and 0.95 ns at ff_hot with the controller's outputs 1.0 ns
after their edge (the offset testbench, which makes the latch clock and the
clear with the column's own cells).

The preamplifier's loads drop only 0.3 V, so that the output common mode
stays above 0.8 V and the PMOS has gate drive at ss_cold; at the 0.4 to
0.6 V of a higher drop neither half of a transmission gate conducts there.
The price is gain: about 5 at the outputs, where the settling in the window
matters more than the gain.

The decision is kept by the SR latch into the next comparison, so its wires
run on rows of their own, away from the floating latch inputs: 1 fF between
them moved the next trip point by 2 mV.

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
   * - clear_n
     - input
     - low: preamplifier outputs and pair drains shorted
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
     - 40/0.25, 4 fingers
     - 1 uA/um, for the most transconductance from the 80 uA tail
   * - cascodes
     - 12/0.25, 4 fingers
     - keep the outputs off the column line; narrow, for little drain capacitance on the outputs
   * - cascode bias diode
     - 0.2/2 on the tail node, 2 uA
     - sets the pair drain from the tail node, so it follows the input common mode
   * - tail and bias diode
     - 40/1 and 10/1
     - 80 uA tail from the 20 uA input
   * - loads
     - rppd 0.5/14
     - 0.3 V drop, output pole 0.44 to 0.52 ns
   * - clear, outputs
     - PMOS 4/0.13
     - equalises about 65 fF from a 0.5 V difference within the clear
   * - clear, pair drains
     - NMOS 4/0.13
     - brings the side that a large input cut off back within the clear; at 2/0.13 a probe of the extracted comparator kept 0.55 mV after 140 mV at ss_cold
   * - storage capacitors
     - cap_cmim 11.5 x 11.5, about 200 fF
     - several times the latch-side capacitance, to keep the attenuation into the latch small
   * - hold switches
     - NMOS 1/0.35, PMOS 2/0.13
     - their junctions load the storage capacitors in series with the outputs
   * - latch input pair
     - 8/0.5, 2 fingers
     - 4 um2 of gate per device for the latch offset
   * - latch regeneration pairs
     - NMOS 4/0.25, PMOS 2/0.25
     - longer than minimum for matching; the NMOS pair is the largest share of the latch offset
   * - latch output buffers
     - 1/0.13 and 2/0.13
     - keep the SR latch state from loading the two regeneration nodes unequally
   * - column switch
     - NMOS 9/0.35, PMOS 18/0.13
     - settles the 560 fF line within about two cycles at ss_cold
   * - column switch dummies
     - NMOS 4.5/0.35, PMOS 9/0.13
     - half of each switch, so that each takes back the half of its switch's channel and overlap charge that lands on the column line

Testbenches
-----------

``benches/offset.sp`` loads inp with a 560 fF cap_cmim, which is driven
through 100 ohm as the readout DAC would drive the line. VCM comes through
100 ohm with about 2 pF of decoupling, and IBIAS from a 20 uA source with
1 MOhm output resistance. Autozero is high for two 4 ns cycles. The input
moves by vin 0.2 ns after the fall of autozero, the clear lasts from that
step until 0.6 ns before the latch edge, and the latch is high for 2 ns
from half a cycle after the fall of autozero. A ten-step successive
approximation finds the trip point and prints it as the input difference at
the latch edge (offset_az_mv), so the column switch charge is not counted
as offset. Every run keeps its mismatch sample across alterparam and reset.

The latch offset is found by a second search, in the same runs, on a separate
latch instance whose inputs are driven at VCM plus and minus half the trial
voltage. Its mismatch draw is not the comparator latch's own, but the two draws
have the same distribution and are independent of the preamplifier offset, so
the sigma of offset_raw_mv is not changed. offset_raw_mv is the latch offset
less the differential voltage stored on the capacitors at release, divided by
the preamplifier gain. The gain is measured in the same run from the first two
search steps (0 and 16 mV), at the latch edge, so it includes the settling
left in the window.

A last run applies half an LSB (2.9 mV) past the trip point for the decision
delay, and throws the column line 0.2 V below VCM at the start of autozero for
the settling figure.

``benches/decision_memory.sp`` drives the line in the same way for two
decisions a cycle apart. The second input arrives 1.15 ns after the first
latch pulse ends and the clear ends 0.6 ns before the second latch edge.
Ten-step searches find the second trip point after first inputs of plus
and minus half an LSB and plus and minus 140 mV on the line, the largest
residue of a search, and shift_mv is the largest distance of a trip point
after 140 mV from the mean of the two after half an LSB.

Results
-------

Runs on the drawn comparator, extracted with capacitance: decision,
``signoff run signoff/comparator.toml``; nominal, ``signoff sim
signoff/column.toml offset --samples 0``; mismatch, the same with
``--samples 30`` (fixed seeds); memory, ``signoff sim signoff/column.toml
decision_memory``. All on commit 65fad72. The lone latch of the offset
testbench is the schematic's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - offset after autozero, sigma (mV)
     - not run
     - 0.557
     - 0.989
     - mismatch
   * - offset after autozero, range of 30 samples (mV)
     - not run
     - -1.04 to 0.84
     - -2.64 to 1.38
     - mismatch
   * - offset after autozero (mV)
     - -0.43
     - -0.16
     - -0.70
     - nominal
   * - offset before autozero, sigma (mV)
     - not run
     - 1.84
     - 2.07
     - mismatch
   * - preamplifier gain at the latch edge
     - 4.85
     - 5.28 to 5.87
     - 3.85 to 4.17
     - nominal (tt), mismatch
   * - trip point after 140 mV, moved from that after half an LSB (mV)
     - 0.28
     - 0.14
     - 0.29
     - memory
   * - decision delay from the latch clock, half an LSB either way (ns)
     - 0.632
     - 0.951
     - 0.497
     - decision
   * - column switch charge on the line at the latch edge (mV)
     - 1.42
     - 0.74
     - 2.83
     - nominal
   * - column line error one cycle after a 0.2 V throw (mV)
     - -0.015
     - -5.2
     - 0.003
     - nominal

The offset after autozero meets the specification's 2 mV, but not the
design target of 0.6 mV at ff_hot: the preamplifier's gain at the latch edge
is 4 to 6, so the latch offset (3.3 and 4.0 mV of sigma in the same runs)
counts for 0.6 to 1 mV. A larger gain needs a larger drop in the loads, and
the clear's PMOS then loses its gate drive at ss_cold.

At ss_cold the column line is 5 mV from VCM one cycle after a 0.2 V throw, so
it settles within two cycles rather than one.
