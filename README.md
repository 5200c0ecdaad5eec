# Compute-in-memory column for SG13G2

A charge-domain compute-in-memory column on IHP SG13G2 (sg13_lv devices and cap_cmim, 1.08 to 1.32 V, -20 to 100 C). One operation forms the dot product of eight sign-magnitude 3-bit weights, held in 8T SRAM cells, with eight 4-bit activations, and returns a 6-bit code in 16 cycles of a 250 MHz clock. Each unit turns its weight into a voltage with a binary MIM DAC whose reference is picked by the XOR of the weight and activation signs, multiplies it bit-serially by charge sharing with its accumulation capacitor, and the eight accumulation capacitors are then shared onto the column line. The column line is the top plate of a 6-bit charge-redistribution DAC, and an auto-zeroed preamplifier and StrongARM latch complete the SAR readout. The NMOS half of every switch that works near VCM (hold, share, reset and column) is gated from a boosted rail, VBST = 2 VREFP - VCM = 1.4 V, which a switched-capacitor stacker makes from the references, because at 1.08 V and -20 C a transmission gate has no conductance near VCM. The comparator and the readout DAC are drawn in Magic Tcl, and the column benches simulate their extracted netlists. The ideal code is 32 + round(32 D / 168), clamped to 0 to 63, where D is the dot product.

```
 act[31:0] --> controller (SystemVerilog) --> phases, xbit[7:0], xsign[7:0], dac[5:0], latch
                    ^ decision                       | kit buffers, non-overlap generator
                    |                                v
 WWL, WBL[23:0] --> unit 0..7: 3 x bitcell -> read sense -> weight DAC (C1, C2) -> accumulator (Cacc)
                    |      boosted rail and line drivers --> hold, share, reset, column NMOS gates
                    |                                                                 | column switch
                    |                       column line CL <--------------------------+
                    |                         | top plate of the readout DAC (64 Cu)
                    +-- StrongARM latch <-- preamp with output offset storage <-- CL, VCM
```

## Results

RESULTS_TABLE

Open items are listed in signoff/pending.

## Use

The project needs the sign-off command `signoff`, which is installed on the development and CI machines. Only SIGNOFF PASS on its last line is signed off; SIGNOFF OPEN means that every failure is on the pending list in signoff/pending.

| Command | What it does |
|---|---|
| `make mac` | builds the netlists and the controller image, runs the eight operations at typical and prints each code against its ideal |
| `make test` | the tests of the measurement scripts and the vector generator |
| `make ctrl-bench` | the controller's self-checking Icarus testbench and reset test |
| `make layout` | draws the readout DAC and the comparator with Magic into build/layout/ (part of `make all`) |
| `make layout-png` | redraws doc/readout_dac_layout.png and doc/comparator_layout.png from those layouts |
| `make draw` | rewrites the generated unit and boosted-rail schematics from xschem/draw/ |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI (doc/crossed.rst) |
| `signoff run signoff/column.toml` | every row at every corner, as CI runs it |

CI (`.ci/run`) builds everything from source, runs `make test`, then `signoff run` on each configuration in signoff/: column.toml (kind models, every locked row), comparator.toml and readout_dac.toml (kind analog, DRC, LVS, extraction and one row each).

RST_N must be held low for at least 32 clock cycles after the supplies and references are up. The boosted rail is held at VREFP until VCM is present and then needs 26 cycles at ss_cold to come within 20 mV of its final value (boost_startup row), and the accumulators are held in reset meanwhile. The column testbenches release RST_N after 32 cycles.

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bitcell, read_sense, weight_dac, accumulator, preamp, latch, readout_dac, boost_rail, boost_driver; xschem/draw/ holds the scripts that write the generated ones |
| spice/ | hand-written levels above the leaves: mac_unit, comparator, column |
| layout/ | Magic Tcl scripts of the readout DAC and the comparator, and their picture script |
| rtl/ | the controller |
| benches/ | ngspice testbenches, the controller testbenches and the cosimulation driver |
| measure/ | measurement scripts and the vector generator, with tests in tests/ |
| tests/cases/ | the operations that the testbenches run |
| signoff/ | the configurations, the locked limits and the pending list |
| crossed/ | the crossed corners and the configurations that add them, for `make crossed` |
| doc/ | datasheet, block notes, the design review and notes on design failures |
