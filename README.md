# Compute-in-memory column for SG13G2

A charge-domain compute-in-memory column on IHP SG13G2 (sg13_lv devices and cap_cmim, 1.08 to 1.32 V, -20 to 100 C). One operation forms the dot product of eight sign-magnitude 3-bit weights, held in 8T SRAM cells, with eight 4-bit activations, and returns a 6-bit code in 16 cycles of a 250 MHz clock. Each unit turns its weight into a voltage with a binary MIM DAC whose reference is picked by the XOR of the weight and activation signs, multiplies it bit-serially by charge sharing with its accumulation capacitor, and the eight accumulation capacitors are then shared onto the column line. The column line is the top plate of a 6-bit charge-redistribution DAC, and an auto-zeroed preamplifier and StrongARM latch complete the SAR readout. The NMOS half of every switch that works near VCM (hold, share, reset and column) is gated from a boosted rail, VBST = 2 VREFP - VCM = 1.4 V, which a switched-capacitor stacker makes from the references, because at 1.08 V and -20 C a transmission gate has no conductance near VCM. The comparator and the readout DAC are drawn in Magic Tcl, and the column benches simulate their extracted netlists. The ideal code is 32 + round(32 D / 168), clamped to 0 to 63, where D is the dot product.

```
 act[31:0] --> controller (SystemVerilog) --> phases, xbit[7:0], xsign[7:0], dac[5:0], search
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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 5e46dbf, with an empty HOME, one thread an ngspice run and the machine's 8 cores. It took 2,328 s, over the 30 minutes aimed at (listed as ci_duration in signoff/pending): the spec check took 1,714 s and the planted faults 522 s. It ended in SIGNOFF OPEN for column.toml, every failure being on the pending list, and in SIGNOFF PASS for comparator.toml and readout_dac.toml. The four planted faults were each caught: offset_az (auto-zero short switch on the wrong phase), model_gain (the share switches' NMOS gates on the plain logic line), logic_bench (SAR register keeping the trial bit) and lvs (a readout DAC unit on the wrong bit).

The comparator and the readout DAC are simulated from their extracted layouts (capacitance only) in every mac, weights, recovery, settle and hold run, in the offset runs and in the model testbench's block and column runs. Signoff labels those rows "on the schematic" because the units, the rail and the kit cells in the same benches are schematics; the offset bench also holds a schematic copy of the latch for the raw offset's latch term. The model rows compare the Python model with the schematic column. The controller rows come from its RTL testbenches and its routed netlist, and the power row adds the routed controller on the kit's cell transistors. The rows after the model's INL are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Eight signed vectors back to back at 250 MHz, worst code error at typical | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Eight signed vectors back to back at 250 MHz, worst code error at every corner | at most 2 | 2 | LSB | ff_hot | 1 | 2 | met on the schematic |
| Power in continuous operation, the column and its controller on transistors, supplies and references | at most 1 | 0.97989 | mW | tt | 0.97989 | 0.97989 | met on the schematic |
| Stored bits flipped over eight back-to-back operations (all-ones, then checkerboard) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bits of a written pattern read back wrong | at most 0 | 0 | bits | ss_cold | 0 | 0 | met on the schematic |
| Comparator input-referred offset after auto-zero, sigma | at most 2 | 0.98943 | mV | ff_hot, sigma of 30 samples | 0.55667 | 0.98943 | met on the schematic |
| Comparator input-referred offset before auto-zero, sigma | no limit | 1.8391 | mV | ss_cold, sigma of 30 samples | 1.8391 | 2.0729 | measured on the schematic (stretch) |
| Column gain of the model against transistors | at most 3 | 2.0385 | % | ss_cold | 0.087826 | 2.0385 | met on the schematic |
| Boosted rail after power-up from VBST = VREFP, distance from its final value after the stated reset length | at most 20 | 17.004 | mV | ss_cold | 17.004 | 17.004 | met on the schematic |
| Controller self-checking bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller routed with the kit's stock flow, violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller worst setup slack at 250 MHz over the slow and fast corners, 5 % derate | at least 0 | 0.0693 | ns | tt | 0.0693 | 0.0693 | met |
| Controller worst hold slack over the slow and fast corners, 5 % derate | at least 0 | 0.101 | ns | tt | 0.101 | 0.101 | met |
| On-chip variation derate applied in the slack figures | at least 5 | 5 | % | tt | 5 | 5 | met |
| Eight signed vectors in 16 cycles at 400 MHz, worst code error at typical | at most 1 | 1 | LSB | tt fclk_mhz=400 | 1 | 1 | met on the schematic (stretch) |
| Model full-range INL over 64 signed vectors | at most 0.5 | 0.54449 | LSB | ss_cold | 0.10337 | 0.54449 | missed on the schematic (stretch) |
| Eight operations with a small residue after a large one of the other sign, controller outputs as late as its constraints allow, worst code error at typical | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Eight operations with a small residue after a large one of the other sign, controller outputs as late as its constraints allow, worst code error at every corner | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Six operations with weights +1, +3, -2 and 0, the first right after reset with no bit 0, and D = +147, worst code error at typical | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Charge still to move at the end of each charge, hold, share and column phase, worst, in LSB of charge on the column line | at most 0.05 | 0.072806 | LSB | ss_cold | 0.072806 | 0.072806 | missed on the schematic |
| Column line against VCM with every weight zero, after three shares and the column share, in LSB | at least -0.25, at most 0.25 | -0.35861 | LSB | ss_cold | -0.35861 | -0.048397 | missed on the schematic |
| Column line droop over the search from leakage, in LSB | at least -0.1, at most 0.1 | 0.26688 | LSB | ff_hot | 0.26688 | 0.26688 | missed on the schematic |
| Comparator trip point after the largest input of a search (140 mV on the line) of either sign, moved from its trip point after half an LSB, extracted | at most 0.44 | 0.28644 | mV | ff_hot | 0.14054 | 0.28644 | met |
| Largest gate-source, gate-drain or drain-source voltage of a device on or driving a boosted node, power-up and one operation | at most 1.32 | 1.32 | V | ff_hot | 1.32 | 1.32 | met on the schematic |

The two drawn blocks, each in its own configuration of kind analog (DRC with the kit's KLayout deck, LVS with Magic and netgen, capacitance-only extraction):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Readout DAC worst step error over the 64 codes, extracted | at most 0.05 | 0.046018 | LSB | ss_cold | 0.016181 | 0.046018 | met |
| Comparator decision delay from the latch clock, half an LSB either way, extracted | at most 1.25 | 0.95099 | ns | ss_cold | 0.49691 | 0.95099 | met |

Further figures from the same run:

| Bench | Corners | Figures |
|---|---|---|
| mac | tt, ss_cold, sf_cold, ff_hot, fs_hot, and tt at 400 MHz | codes 63, 0, 31, 3, 41, 24, 40, 27 at tt against 63, 0, 32, 4, 40, 24, 39, 27; every code within 1 LSB at every corner and at 400 MHz but operation 6 at ff_hot, 41 for 39; no bit flipped; no undecided comparison |
| mac | the same | column 0.559 mW at tt, 0.457 to 0.703 mW at the other corners, 0.807 mW at 400 MHz |
| mac, controller power deck | tt | routed controller on transistors over the first two operations: 0.4135 mW from its supply and 0.0075 mW in its clock input buffer; IP 0.980 mW |
| recovery | all five | codes 32, 63, 0, 58, 15, 42, 30, 23 at tt against 32, 63, 0, 58, 14, 42, 30, 22; worst 1 LSB at every corner; activation signs and write bitlines 3 ns after their edge, the other outputs 1 ns |
| weights | tt | codes 39, 39, 43, 26, 14, 60 against 39, 38, 43, 26, 14, 60 |
| decision_memory | tt, ss_cold, ff_hot | trip point moved 0.28, 0.14 and 0.29 mV by a large input of the other sign in the decision before (limit 0.44 mV) |
| offset | ss_cold, ff_hot, 30 samples each | sigma after auto-zero 0.557 and 0.989 mV |
| model | all five | column gain error 0.09 to 2.04 % (worst ss_cold); INL 0.10 to 0.54 LSB (stretch limit 0.5, missed at ss_cold); 169 to 183 s of CPU time a corner |
| ctrl | RTL | 488 operations with 488 writes through the write port, 415,694 checks, no failure; no unknown output after reset |
| flow | slow and fast Liberty | routed with no violation; setup slack 0.069 ns (slow) and 0.454 ns (fast), hold 0.120 and 0.101 ns, 5 % derate |
| settle | ss_cold, ff_hot | worst residual 0.073 (hold phase) and 0.015 LSB; zero-weight offset -0.36 and -0.05 LSB |
| hold | ff_hot | column line 0.267 LSB over the search |
| startup | ss_cold | VBST 17.0 mV from its final value after the stated 28 cycles |
| oxide | ff_hot | 1.3200 V, the sense clamp of the column driver |
| readout_dac | tt, ss_cold, ff_hot | DRC clean, LVS match, 455.6 fF of wiring, 4,247 um2 |
| comparator | tt, ss_cold, ff_hot | DRC clean, LVS match, 419.3 fF of wiring, 6,888 um2 |

`signoff run --release` was not run on this clone. column.toml cannot pass it while the open rows settle_residual, settle_zero_offset and hold_leakage stand; no release is cut meanwhile. Their attempts are recorded in doc/failures/slow-cold-settling.rst and doc/failures/search-leakage.rst.

Open items are listed in signoff/pending.

## Use

The project needs the sign-off command `signoff`, which is installed on the development and CI machines. Only SIGNOFF PASS on its last line is signed off; SIGNOFF OPEN means that every failure is on the pending list in signoff/pending.

| Command | What it does |
|---|---|
| `make mac` | builds the netlists and the controller image, runs the eight operations at typical and prints each code against its ideal |
| `make test` | the tests of the measurement scripts, the model and the vector generator |
| `make ctrl-bench` | the controller's self-checking Icarus testbench and reset test |
| `make flow` | the controller through the kit's OpenROAD flow on 2 cores, and its timing at the slow and fast corners, in build/flow/ |
| `make routed` | the routed controller as a SPICE netlist of kit cells with its wire loads, and the mac testbench's host, for the power deck that the mac testbench runs at tt (part of `make all`, so it runs the flow) |
| `make ctrl-power` | a Liberty power estimate of the routed controller with the mac testbench's activity (OpenSTA) |
| `make layout` | draws the readout DAC and the comparator with Magic into build/layout/ (part of `make all`) |
| `make layout-png` | redraws doc/readout_dac_layout.png and doc/comparator_layout.png from those layouts |
| `make datasheet` | after a `signoff run` of each configuration, writes doc/results.rst and the plots of doc/datasheet.rst from its outputs (needs matplotlib) |
| `make draw` | rewrites the generated schematics (units, memory, readout DAC, boosted rail) from xschem/draw/ |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI (doc/crossed.rst) |
| `make model-vectors` | rewrites tests/cases/model_vectors.csv, the model's 64 INL vectors, from its generator |
| `signoff sim signoff/column.toml model --corner tt` | the model testbench at one corner: block simulations, the model built from them, and its column gain against a two-operation column run (doc/model.rst) |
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
| flow/ | the controller's flow configuration, constraints and timing report script |
| benches/ | ngspice testbenches, the controller testbenches and the cosimulation driver |
| measure/ | measurement scripts and the vector generator, with tests in tests/ |
| model/ | the Python model of the column, the script of its testbench and the generator of its INL vectors |
| tests/cases/ | the operations that the testbenches run |
| signoff/ | the configurations, the locked limits and the pending list |
| crossed/ | the crossed corners and the configurations that add them, for `make crossed` |
| doc/ | datasheet, block notes, the design review and notes on design failures |
