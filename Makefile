PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

leaves := $(basename $(notdir $(wildcard xschem/*.sch)))
netlists := $(leaves:%=build/netlist/%.spice)

.PHONY: all netlists controller routed test mac clean
all: netlists controller layout routed

netlists: $(netlists)

# xschem exits 1 without a netlist when its user folder is missing
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@

clean:
	rm -rf build

# the unit, memory, readout dac and boosted rail schematics are written by their placement scripts
.PHONY: draw
draw:
	cd xschem/draw && $(PYTHON) boost_rail.py ../boost_rail.sch && $(PYTHON) boost_driver.py ../boost_driver.sch && $(PYTHON) leaves.py \
	  && $(PYTHON) bitcell.py ../bitcell.sch && $(PYTHON) read_sense.py ../read_sense.sch && $(PYTHON) readout_dac.py ../readout_dac.sch

# controller
IVERILOG ?= iverilog -g2012
VVP ?= vvp -n

# The controller instantiates the kit's integrated clock gate, so every image
# of it is compiled with the kit's cell models. Icarus parses the whole cell
# file and prints a "sorry" for each conditional edge path of other cells'
# specify blocks, which it leaves out; specify blocks are off here anyway.
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
kit_cells := $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v
controller_sources := rtl/controller.sv $(kit_cells)
icarus = $(IVERILOG) $(1) -o $@ $(2) $(controller_sources) 2> $@.log; status=$$?; \
	grep -v 'sorry: ifnone with an edge-sensitive path is not supported' $@.log >&2; exit $$status

build/cases/%.hex: tests/cases/%.csv measure/vectors.py
	@mkdir -p $(@D)
	$(PYTHON) measure/vectors.py $< $@

# d_cosim runs from each signoff run folder, so the vectors path is compiled in whole
build/controller/mac_driver.vvp: benches/mac_driver.sv $(controller_sources) build/cases/mac_vectors.hex
	@mkdir -p $(@D)
	@$(call icarus,-DVECTORS='"$(abspath build/cases/mac_vectors.hex)"',benches/mac_driver.sv)

build/controller/weights_driver.vvp: benches/mac_driver.sv $(controller_sources) build/cases/weight_vectors.hex
	@mkdir -p $(@D)
	@$(call icarus,-DOPERATIONS=6 -DVECTORS='"$(abspath build/cases/weight_vectors.hex)"',benches/mac_driver.sv)

build/controller/recovery_driver.vvp: benches/mac_driver.sv $(controller_sources) build/cases/recovery_vectors.hex
	@mkdir -p $(@D)
	@$(call icarus,-DVECTORS='"$(abspath build/cases/recovery_vectors.hex)"',benches/mac_driver.sv)

# two operations for the model testbench's column run
build/controller/model_driver.vvp: benches/mac_driver.sv $(controller_sources) build/cases/model_column.hex
	@mkdir -p $(@D)
	@$(call icarus,-DOPERATIONS=2 -DVECTORS='"$(abspath build/cases/model_column.hex)"',benches/mac_driver.sv)

controller: build/controller/mac_driver.vvp build/controller/weights_driver.vvp build/controller/recovery_driver.vvp \
  build/controller/model_driver.vvp

build/controller/%.vvp: benches/%.sv $(controller_sources)
	@mkdir -p $(@D)
	@$(call icarus,,$<)

.PHONY: ctrl-bench
ctrl-bench: build/controller/ctrl_tb.vvp build/controller/ctrl_reset_tb.vvp
	@for bench in ctrl_tb ctrl_reset_tb; do \
	  $(VVP) build/controller/$$bench.vvp > build/controller/$$bench.log 2>&1; status=$$?; \
	  cat build/controller/$$bench.log; \
	  test $$status -eq 0 || exit 1; \
	done
	@grep -q '^failures = [0-9][0-9]*$$' build/controller/ctrl_tb.log
	@grep -q '^unknown_outputs = [0-9][0-9]*$$' build/controller/ctrl_reset_tb.log

test:
	$(PYTHON) -m pytest -q tests

# the 64 signed vectors of the model's INL, written by their generator
.PHONY: model-vectors
model-vectors:
	$(PYTHON) model/make_vectors.py tests/cases/model_vectors.csv

# eight operations at typical, each code against its ideal
mac: all
	signoff sim signoff/column.toml mac --corner tt | grep -E 'code_|ideal_|worst_error|flipped|power|undecided|operations|^mac'

# drawn blocks; magic writes build/layout/CELL.gds, and extblock.py adds the
# resistor marker that magic leaves out
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
drawn := readout_dac comparator

.PHONY: layout layout-png
layout: $(drawn:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# small pictures of the layouts for doc/, made from the GDS above
layout-png: $(drawn:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py $< $@ 700

# datasheet tables and plots, from the outputs of the last signoff run of each configuration
.PHONY: datasheet
datasheet: layout-png
	$(PYTHON) doc/results.py build doc/results.rst
	$(PYTHON) doc/plots.py build doc

# crossed corners, outside CI: each block's shortest bench once at every crossing
crossings := ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSED_JOBS ?= 4

.PHONY: crossed
crossed: all
	signoff sim crossed/column.toml memory settle startup oxide --corner $(crossings) --out build/crossed/units -j $(CROSSED_JOBS)
	signoff sim crossed/column.toml offset --samples 5 --corner $(crossings) --out build/crossed/offset -j $(CROSSED_JOBS)
	signoff sim crossed/readout_dac.toml steps --corner $(crossings) --out build/crossed/readout_dac -j $(CROSSED_JOBS)
	signoff sim crossed/comparator.toml decision --corner $(crossings) --out build/crossed/comparator -j $(CROSSED_JOBS)

# controller through the kit's OpenROAD flow, worked in build/flow; the
# flow's own output goes to build/flow/flow.log
FLOW_CORES ?= 2
flow_work := $(CURDIR)/build/flow
flow_results := $(flow_work)/results/ihp-sg13g2/controller/base
flow_make = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	WORK_HOME=$(flow_work) NUM_CORES=$(FLOW_CORES)
flow_sources := rtl/controller.sv flow/config.mk flow/controller.sdc flow/post_cts.tcl flow/tracks.tcl flow/fastroute.tcl \
	flow/clock_cells.tcl flow/pre_cts.tcl

.PHONY: flow flow-bench
flow: $(flow_work)/report/slow.rpt $(flow_work)/report/fast.rpt

$(flow_results)/6_final.odb: $(flow_sources)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(flow_work)
	mkdir -p $(flow_work)
	$(flow_make) finish > $(flow_work)/flow.log 2>&1 || { tail -30 $(flow_work)/flow.log; exit 1; }

$(flow_work)/report/%.rpt: $(flow_results)/6_final.odb flow/report.tcl
	@mkdir -p $(@D)
	FLOW_CORNER=$* FLOW_REPORT=$@ $(flow_make) run RUN_SCRIPT=$(CURDIR)/flow/report.tcl RUN_LOG_NAME_STEM=report_$* \
	  > $(flow_work)/report/$*.log 2>&1 || { tail -30 $(flow_work)/report/$*.log; exit 1; }
	@test -s $@

flow-bench: flow
	$(PYTHON) measure/flow.py $(flow_work)

# the routed controller on the kit's cell transistors, with its wire loads, and
# the mac testbench's host alone, for the power deck that measure/mac.py runs
# after the mac testbench at typical (benches/controller_power.sp)
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
routed: build/controller/controller.spice build/controller/host_driver.vvp

build/controller/controller.spice: $(flow_results)/6_final.odb measure/routed.py
	@mkdir -p $(@D)
	$(PYTHON) measure/routed.py $(flow_results)/6_final.v $(flow_results)/6_final.spef $(KIT_SPICE) \
	  $(KIT_VERILOG)/sg13g2_stdcell.v $@

build/controller/host_driver.vvp: benches/host_driver.sv benches/mac_driver.sv $(controller_sources) build/cases/mac_vectors.hex
	@mkdir -p $(@D)
	@$(call icarus,-DVECTORS='"$(abspath build/cases/mac_vectors.hex)"',benches/host_driver.sv benches/mac_driver.sv)

# Liberty power estimate of the routed controller at the typical corner, with
# the switching activity of the mac testbench's host sequence (flow/power_tb.sv
# around benches/mac_driver.sv). The routed netlist is simulated with the
# kit's cell models, whose register outputs are given 0.1 ns so that the
# zero-delay clock buffers cannot race them; its outputs must match a run of
# the RTL, sampled 1 ns after every clock edge. OpenSTA then reads its VCD
# with the routed database and the extracted parasitics (flow/power.tcl).
power_work := $(flow_work)/power
power_defines = -DVECTORS='"$(abspath build/cases/mac_vectors.hex)"' -DPOWER_VCD='"$(power_work)/$(1).vcd"' \
	-DPOWER_TRACE='"$(power_work)/$(1).trace"'

.PHONY: ctrl-power
ctrl-power: $(power_work)/power.rpt
	@sed -n '/^Group/,$$p' $<

$(power_work)/gate_cells.v: $(KIT_VERILOG)/sg13g2_stdcell.v
	@mkdir -p $(@D)
	sed -e 's/^\tbuf (Q, /\tbuf #0.1 (Q, /; s/^\tbuf (Q_N, /\tbuf #0.1 (Q_N, /' $< > $@

$(power_work)/rtl.vvp: flow/power_tb.sv benches/mac_driver.sv $(controller_sources) build/cases/mac_vectors.hex
	@mkdir -p $(@D)
	@$(call icarus,$(call power_defines,rtl),flow/power_tb.sv benches/mac_driver.sv)

$(power_work)/gate.vvp: flow/power_tb.sv benches/mac_driver.sv $(flow_results)/6_final.odb $(power_work)/gate_cells.v \
  build/cases/mac_vectors.hex
	$(IVERILOG) $(call power_defines,gate) -o $@ flow/power_tb.sv benches/mac_driver.sv $(flow_results)/6_final.v \
	  $(power_work)/gate_cells.v $(KIT_VERILOG)/sg13g2_udp.v 2> $@.log; status=$$?; \
	  grep -v 'sorry: ifnone with an edge-sensitive path is not supported' $@.log >&2; exit $$status

$(power_work)/%.trace: $(power_work)/%.vvp
	$(VVP) $< > $(power_work)/$*.log

$(power_work)/power.rpt: $(power_work)/rtl.trace $(power_work)/gate.trace flow/power.tcl
	cmp $(power_work)/rtl.trace $(power_work)/gate.trace
	POWER_VCD=$(power_work)/gate.vcd POWER_SCOPE=power_tb/driver/column_controller POWER_REPORT=$@ \
	  $(flow_make) run RUN_SCRIPT=$(CURDIR)/flow/power.tcl RUN_LOG_NAME_STEM=power > $(power_work)/power.log 2>&1 \
	  || { tail -30 $(power_work)/power.log; exit 1; }
	@test -s $@
