# Compute-in-memory column for SG13G2

A charge-domain compute-in-memory column on IHP SG13G2 (sg13_lv devices and cap_cmim, 1.08 to 1.32 V, -20 to 100 C). One operation forms the dot product of eight sign-magnitude 3-bit weights, held in 8T SRAM cells, with eight 4-bit activations, and returns a 6-bit code in 16 cycles of a 250 MHz clock. Each unit turns its weight into a voltage with a binary MIM DAC whose reference is picked by the XOR of the weight and activation signs, multiplies it bit-serially by charge sharing with its accumulation capacitor, and the eight accumulation capacitors are then shared onto the column line. The column line is the top plate of a 6-bit charge-redistribution DAC, and an auto-zeroed preamplifier and StrongARM latch complete the SAR readout. The ideal code is 32 + round(32 D / 168), clamped to 0 to 63, where D is the dot product.

```
 act[31:0] --> controller (SystemVerilog) --> phases, xbit[7:0], xsign[7:0], dac[5:0], latch
                    ^ decision                       | kit buffers, non-overlap generator
                    |                                v
 WWL, WBL[23:0] --> unit 0..7: 3 x bitcell -> read sense -> weight DAC (C1, C2) -> accumulator (Cacc)
                    |                                                                 | column switch
                    |                       column line CL <--------------------------+
                    |                         | top plate of the readout DAC (64 Cu)
                    +-- StrongARM latch <-- preamp with output offset storage <-- CL, VCM
```

## Results

Figures come from the schematic with estimated wire loads; nothing is extracted yet. The table is signoff's spec/table.md of the run named in each row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Run |
|---|---|---|---|---|---|---|---|---|
| Eight signed vectors back to back at 250 MHz, worst code error at typical (mac_typical) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic | A |
| Eight signed vectors back to back at 250 MHz, worst code error at every corner (mac_corners) | at most 2 | 4 | LSB | ss_cold | 0 | 4 | missed on the schematic, pending | A, B |
| Power in continuous operation, supplies and references (power) | at most 1 | 0.211 | mW | tt | 0.211 | 0.211 | met on the schematic | A |
| Stored bits flipped over eight back-to-back operations (retention) | at most 0 | 0 | bits | tt, ss_cold, ff_hot, sf_cold, fs_hot | 0 | 0 | met on the schematic | A, B |
| Bits of a written pattern read back wrong (readback) | at most 0 | 0 | bits | ss_cold, sf_cold | 0 | 0 | met on the schematic | C |
| Comparator input-referred offset after auto-zero, sigma (offset_az) | at most 2 | 1.043 | mV | ff_hot, sigma of 30 samples | 0.535 | 1.043 | met on the schematic | D |
| Comparator input-referred offset before auto-zero, sigma (offset_raw) | no limit | 3.198 | mV | ss_cold, sigma of 30 samples | 2.926 | 3.198 | measured on the schematic (stretch) | D |
| Column gain of the model against transistors (model_gain) | at most 3 | | % | | | | not built, pending | |
| Controller self-checking bench, failed checks (logic_bench) | at most 0 | 0 | | RTL | 0 | 0 | met | E |
| Controller outputs unknown after reset (logic_reset) | at most 0 | 0 | | RTL | 0 | 0 | met | E |
| Controller through the kit's flow: violations, setup and hold slack, derate (flow_*) | | | | | | | not built, pending | |
| Eight signed vectors in 16 cycles at 400 MHz, worst code error at typical (mac_400mhz) | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic (stretch) | A |
| Model full-range INL over 64 signed vectors (model_inl) | at most 0.5 | | LSB | | | | not built (stretch) | |
| Four operations with weights +1, +3, -2 and 0, worst code error at typical (mac_weights, own row) | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic | F |
| Column line droop over the search from leakage (hold_leakage, own row) | -0.1 to 0.1 | 0.056 | LSB | ff_hot | 0.056 | 0.056 | met on the schematic | G |

The runs, each `signoff sim signoff/column.toml BENCH` on the netlists of commit c8a3f78, one thread per ngspice run, schematic netlists with estimated wire loads and no mismatch except where a row has samples:

| Run | Bench and corners | Figures |
|---|---|---|
| A | mac at tt, at 250 and 400 MHz | codes 63, 0, 32, 4, 40, 24, 39, 27, each equal to its ideal; at 400 MHz 63, 0, 32, 3, 39, 24, 39, 28 |
| B | mac at ss_cold, sf_cold, ff_hot and fs_hot | worst error 4, 1, 1 and 1 LSB; power 0.171 to 0.265 mW; no bit flipped; no undecided comparison |
| C | memory at ss_cold and sf_cold | no read error; slowest read 0.255 ns at ss_cold |
| D | offset at ss_cold and ff_hot, 30 samples each | offset sigma 0.535 and 1.043 mV after auto-zero |
| E | ctrl | 488 operations, 252,365 checks, no failure, no unknown output |
| F | weights at tt | codes 38, 43, 25, 13 against 38, 43, 26, 14 |
| G | hold at ff_hot | leakage droop 0.32 mV over the search |

The mac bench's transient holds 1,375 transistors, 1,339 of them in the column. One mac run took 11 to 12 minutes of CPU time at tt. The whole CI run's duration is printed at its end by `.ci/run`.

Open items are listed in signoff/pending: mac_corners at ss_cold (see doc/failures/slow-cold-settling.rst), the Python model, the controller's flow, both layouts and three planted faults.

## Use

The project needs the sign-off command `signoff`, which is installed on the development and CI machines. Only SIGNOFF PASS on its last line is signed off; SIGNOFF OPEN means that every failure is on the pending list in signoff/pending.

| Command | What it does |
|---|---|
| `make mac` | builds the netlists and the controller image, runs the eight operations at typical and prints each code against its ideal |
| `make test` | the tests of the measurement scripts and the vector generator |
| `make ctrl-bench` | the controller's self-checking Icarus testbench and reset test |
| `signoff run signoff/column.toml` | every row at every corner, as CI runs it |

CI (`.ci/run`) builds everything from source, runs `make test`, then `signoff run` on each configuration in signoff/.

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bitcell, read_sense, weight_dac, accumulator, preamp, latch, readout_dac |
| spice/ | hand-written levels above the leaves: mac_unit, comparator, column |
| rtl/ | the controller |
| benches/ | ngspice testbenches, the controller testbenches and the cosimulation driver |
| measure/ | measurement scripts and the vector generator, with tests in tests/ |
| tests/cases/ | the operations that the testbenches run |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, block notes, the design review and notes on design failures |
