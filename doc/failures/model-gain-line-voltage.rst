Transistor column gain read from the line's voltage
===================================================

Seen in the model testbench at tt and ff_hot (``signoff sim
signoff/column.toml model``): with the transistors' gain taken as the line's
change between D = +147 and D = -147 before the search over the line's
change for group 4 in the first search step, model_gain read 3.3 % at tt and
4.6 % at ff_hot, and 0.5 % at ss_cold. Single samples of the line first gave
5 to 12 %, because VCM and the references move the line by up to 6 mV twice
a cycle and the DAC step takes about a nanosecond to settle.

Cause: at 120 mV from VCM the preamp is saturated, so the comparator's input
no longer carries its Miller capacitance of about 100 fF, and the line's
capacitance there is about 8 % smaller than near VCM, where the search
decides. Volts far from VCM overstate the gain by an amount that follows the
preamp gain at the corner.

Fix: each operation's code before rounding is read near the end of its
search, in its fourth cycle, from the trial code and the line's mean over one
period of the ripple, where the line lies within a few LSB of VCM. The
column run goes three cycles further into the second search for it, about 30
s of CPU time. The same runs then gave 0.36 % at tt and 0.21 % at ff_hot.
