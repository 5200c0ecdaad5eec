Model of the column
===================

The model in ``model/column.py`` follows the charge arithmetic of the
column. Every parameter comes from a block simulation that the model
testbench runs at the same corner just before, and none is typed in from an
earlier run. The testbench then compares the model's column gain with that of
the whole column on transistors, which is the ``model_gain`` row.

Equations
---------

A unit holds three node capacitances, C1 and C2 on its DAC nodes and Cacc on
its accumulation node, each with its switches and wiring. For each activation
bit p, least significant first, a DAC node is charged to its reference level
if its weight bit and the activation bit are both 1, and otherwise keeps its
hold level. The share then gives

    Vacc <- (C1 V1 + C2 V2 + Cacc Vacc) / (C1 + C2 + Cacc) + dshare

where dshare is the channel charge of the share and hold switches, as a
voltage on the joined nodes. Vacc starts from the level that the reset
leaves, and drifts by the measured leakage before the column share.

In the column share each unit pushes

    Qunit = Cacc (Vacc - VCM) + Qcolumn

onto the line, where Qcolumn is the channel charge of the column switch and
its dummy. With the half-LSB unit's charge Qhalf, the SAR compares

    Q = sum(Qunit) + Qhalf - Cline Voffset

with the charge that the trial code takes from the line, the sum over the
groups k of (bit k of the code less bit k of 32) times Qk, where Qk is the
charge that group k takes as it moves from VREFP to VREFN. The comparator
decides 1 while Q is larger. Cline is every capacitance on the line during
the search: the readout DAC's top plate, the comparator input, each unit's
load with its column switch on, and the wire. The line's own capacitance
does not enter the code, only the offset's share of it. The code before
rounding is

    A = 32 + Q / Qlsb - 1/2,   Qlsb = sum(Qk) / 63

and the column gain is the change of A between two operations over the
change of D, ideally 32/168.

Parameters
----------

==========================  ==================================================================
Parameter                   Simulation
==========================  ==================================================================
C1, C2, dshare              unit testbench: five units with weights +3, +1, +2, 0 and -3 and
                            activation +7 through three bits; a least-squares fit of every share
                            to the DAC node voltages before it and the accumulation node after it
Cacc, Qcolumn               unit testbench: charge that each unit pushes into the line, held at
                            VCM through a current probe, against its accumulation node
reset, hold and reference   unit testbench: node voltages after the reset, hold and select
levels                      phases, so that their channel charge is included
leakage                     unit testbench: drift of the accumulation node from the end of the
                            third share to the column share
unit load on the line       unit testbench: charge drawn as the held line steps by 10 mV
Qk, Qhalf, top plate        readout testbench: the extracted readout DAC, its line held at VCM,
                            moved one group at a time, then the line stepped by 10 mV
preamp gain, input          comparator testbench: the extracted comparator after the auto-zero
capacitance                 release, a 4 mV input step read 1.8 ns later, less a run without it
kT/C noise                  noise testbench: .noise of the line in auto-zero and of an
                            accumulation node in reset, integrated from 1 kHz to 1 THz
==========================  ==================================================================

The unit testbench drives the leaves through the project's boosted line
drivers from a bench source at 2 VREFP - VCM, because the rail's level,
droop and start-up have rows of their own. The line and phase timing follow
the controller and the non-overlap generator, with fixed gaps.

Comparison with the transistors
-------------------------------

The column run is the column rig with the controller image of
tests/cases/model_column.csv: D = +147 and D = -147 with weights of +3 in
seven units, back to back. It starts from the unpowered circuit with the
supplies, references and bias current up and the boosted rail's nodes set to
their levels (uic), so that the reset is that of the write alone, and stops
in the fourth cycle of the second search. The rail's start-up is not part of
this run, because it has its own row.

The transistors' code before rounding is read near the end of each search,
in its fourth cycle, as the trial code on the controller's DAC lines plus
the line's voltage over the LSB, less half an LSB. The line is averaged over
one period of the references' ripple (half a clock cycle) from 1 ns after
the cycle starts, and the LSB is the line's change over the next cycle of
the first search divided by its change of code. The line is then within a
few LSB of VCM, where the comparator input is linear, as it is when the
search decides (see the failure note on the line's voltage). The model's
code before rounding, A above, is taken for the same two operations, and
model_gain is the magnitude of the ratio of the two gains less one.

Mismatch and noise
------------------

Each drawn cap_cmim gets its own normal draw with a relative sigma of
1 % over the square root of its area in square micrometres, the figure of
the kit's ngspice mismatch model for cap_cmim (parameter cap_carea_mm),
which the testbench reads from the kit at each run. The draw acts on the
MIM part of each node, taken from the kit's typical MIM density and edge
capacitance. The comparator offset after auto-zero is the latch pair's
threshold mismatch over the simulated preamp gain, and the offset before
auto-zero adds the preamp pair's own mismatch. Both pairs' sigmas come
from the kit's sg13_lv threshold mismatch coefficient over the square root
of the drawn W L.

Noise is an estimate. ngspice has no periodic noise analysis and its devices
are silent in a transient, so the sampled kT/C is taken from .noise with the
switches closed, on the accumulation node at reset and on the line in
auto-zero. In a mismatch draw the reset adds the first figure to each
accumulation node, each share adds it scaled to the joined nodes, and the
auto-zero adds the second figure's charge to the line. The comparator's own
noise at the decision is not modelled.

Figures
-------

The testbench prints, besides the row's figure:

=============================  ================================================================
Figure                         Meaning
=============================  ================================================================
gain_error_pct                 the model's column gain against the transistors', in percent
gain_model, gain_transistors   codes per product unit, ideal 32/168
analog_plus, analog_minus      codes before rounding of the two operations, model and
                               transistors
inl_lsb                        largest distance of A from its least-squares line over the 64
                               signed vectors of tests/cases/model_vectors.csv
analog_error_lsb               largest distance of A from 32 + 32 D / 168 over those vectors and
                               the eight mac vectors, before rounding and clamping
mismatch_yield_pct             share of 1,000 fixed-seed draws of mismatch, offset and noise in
                               which all eight mac codes lie within 1 LSB of their ideal codes
*_estimate_*                   offsets and kT/C noise, estimates as above
cpu_s                          CPU time of the five simulations
=============================  ================================================================

Results
-------

Runs of ``signoff sim signoff/column.toml model --corner CORNER -j 1`` at
commit 32b1bff (tt, ss_cold and ff_hot) and a1fb8f1 (sf_cold and fs_hot,
which changed no testbench, model or measurement file), each beside one
other run on the machine:

=========  ==========  ============  ===========  ============  ======  =======
Corner     Gain error  Gain, model   Gain,        INL           Yield   CPU
                                     transistors  (stretch)
=========  ==========  ============  ===========  ============  ======  =======
tt         0.36 %      0.1933        0.1926       0.22 LSB      100 %   378 s
ss_cold    2.73 %      0.1930        0.1879       0.55 LSB      100 %   375 s
ff_hot     0.21 %      0.1945        0.1949       0.12 LSB      100 %   365 s
sf_cold    0.12 %      0.1939        0.1937       0.10 LSB      100 %   398 s
fs_hot     0.04 %      0.1930        0.1930       0.17 LSB      100 %   394 s
=========  ==========  ============  ===========  ============  ======  =======

The CI run that the README names repeated the testbench at every corner with
the latch clock gated in the column; its figures are in the datasheet's
model table (gain error 0.09 to 2.04 %, INL 0.10 to 0.54 LSB, 169 to 183 s
of CPU time). The limit on the gain error is 3 % and on the INL 0.5 LSB. The
INL at ss_cold misses, and there the unit testbench's shares fit the linear
share equation worst (3.5 mV rms against 0.1 to 0.9 mV at the other
corners), because the fixed phase gaps of the unit testbench are shorter
than those of the non-overlap generator at that corner. The worst analog
error before rounding is 0.51 to 0.77 LSB, most of it the model's offset. In
the runs above the column run took 333 to 365 s of the CPU time, over the
testbench's 5 minutes; in the CI run it took 158 to 172 s, and the whole
testbench is within them. The runs above are of the former stacker and
were made in an earlier session; whether the stacker or the machine halved
the time was not isolated.
