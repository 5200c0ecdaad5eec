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

Figures come from the schematic with estimated wire loads; nothing is extracted yet. The table is signoff's spec/table.md of the whole `signoff run signoff/column.toml` that `.ci/run` made on a clean clone of commit 7d0dabd, with one thread an ngspice run. That run ended in SIGNOFF OPEN and took 969 s on 8 cores. The last two rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Eight signed vectors back to back at 250 MHz, worst code error at typical | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Eight signed vectors back to back at 250 MHz, worst code error at every corner | at most 2 | 4 | LSB | ss_cold | 0 | 4 | missed on the schematic |
| Power in continuous operation, supplies and references | at most 1 | 0.21066 | mW | tt | 0.21066 | 0.21066 | met on the schematic |
| Stored bits flipped over eight back-to-back operations (all-ones, then checkerboard) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bits of a written pattern read back wrong | at most 0 | 0 | bits | ss_cold | 0 | 0 | met on the schematic |
| Comparator input-referred offset after auto-zero, sigma | at most 2 | 1.0433 | mV | ff_hot, sigma of 30 samples | 0.53526 | 1.0433 | met on the schematic |
| Comparator input-referred offset before auto-zero, sigma | no limit | 3.1975 | mV | ss_cold, sigma of 30 samples | 2.9264 | 3.1975 | measured on the schematic (stretch) |
| Column gain of the model against transistors | at most 3 |  | % |  |  |  | not measured |
| Controller self-checking bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller routed with the kit's stock flow, violations | at most 0 |  |  |  |  |  | not measured |
| Controller worst setup slack at 250 MHz over the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Controller worst hold slack over the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| On-chip variation derate applied in the slack figures | at least 5 |  | % |  |  |  | not measured |
| Eight signed vectors in 16 cycles at 400 MHz, worst code error at typical | at most 1 | 1 | LSB | tt fclk_mhz=400 | 1 | 1 | met on the schematic (stretch) |
| Model full-range INL over 64 signed vectors | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| Four operations with weights +1, +3, -2 and 0, worst code error at typical | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Column line droop over the search from leakage, in LSB | at least -0.1, at most 0.1 | 0.056368 | LSB | ff_hot | 0.056368 | 0.056368 | met on the schematic |

Further figures from the same run:

| Bench | Corners | Figures |
|---|---|---|
| mac | tt | codes 63, 0, 32, 4, 40, 24, 39, 27, each equal to its ideal; at 400 MHz 63, 0, 32, 3, 39, 24, 39, 28 |
| mac | ss_cold, sf_cold, ff_hot, fs_hot | codes at ss_cold 62, 4, 32, 8, 40, 21, 37, 26; worst error 4, 1, 1 and 1 LSB; no bit flipped; no undecided comparison |
| memory | ss_cold, sf_cold | no read error |
| offset | ss_cold, ff_hot, 30 samples each | offset sigma 0.535 and 1.043 mV after auto-zero |
| ctrl | RTL | 488 operations, 252,365 checks |
| weights | tt | codes 38, 43, 25, 13 against 38, 43, 26, 14 |
| hold | ff_hot | leakage droop 0.32 mV over the search |

The same run's mac benches printed a power of 0.171 to 0.265 mW at the other four corners, which the power row does not hold. The mac testbench's transient holds 1,375 transistors, 1,339 of them in the column, and one mac run takes 11 to 12 minutes of CPU time.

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
