# Retention LDO build

PDK_ROOT ?= /opt/pdk
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
COSIM_RTL := rtl/ldo_cal_cosim.sv rtl/ldo_cal.sv
IVERILOG_FLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

BLOCKS := ldo_erramp ldo_divider ldo_pass
GDS := $(BLOCKS:%=build/gds/%.gds)

# Stock ORFS flow of the calibration logic
ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow
LOGIC_NETLIST := build/flow/results/sky130hd/ldo_cal/base/1_2_yosys.v
LOGIC_CELLS := build/logic/ldo_cal_cells.sp

.PHONY: all rtl synth layout png plots test clean crossings recalibration brownout-spread divider-spread model-record model-seeds model-check

all: rtl layout

rtl: synth $(LOGIC_CELLS) build/ldo_cal.vvp

# Compile the co-simulation image
# The kit models go in as libraries, so only the cells the logic uses are elaborated.
build/ldo_cal.vvp: $(COSIM_RTL)
	@mkdir -p build
	@echo "compiling $@"
	iverilog $(IVERILOG_FLAGS) -s ldo_cal_cosim -o $@ $(COSIM_RTL) \
		-l $(CELL_LIBRARY)/verilog/primitives.v -l $(CELL_LIBRARY)/verilog/sky130_fd_sc_hd.v

# Synthesise the logic for sky130hd
# The gate-level netlist stays at LOGIC_NETLIST, where the flow script and the transistor view of
# the logic read it.
synth: $(LOGIC_NETLIST)

$(LOGIC_NETLIST): rtl/ldo_cal.sv flow/config.mk flow/constraint.sdc
	@echo "synthesising $@"
	$(ORFS) synth

# Write the synthesised netlist as kit cells in SPICE
# The calibration_cells deck simulates the logic as these cells' transistors, powered from VIN.
$(LOGIC_CELLS): $(LOGIC_NETLIST) flow/gate_spice.py
	@mkdir -p $(@D)
	@echo "writing $@"
	yosys -q -p "read_liberty -lib $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; \
		read_verilog $(LOGIC_NETLIST); hierarchy -top ldo_cal; write_json $(@D)/ldo_cal.json"
	python3 flow/gate_spice.py $(@D)/ldo_cal.json $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice $@ \
		$(foreach bit,0 1 2 3 4 5,--rename TRIM$(bit)=T$(bit)) \
		--pins CLK RST_N CMP T5 T4 T3 T2 T1 T0 CAL PRESET DONE

layout: $(GDS)

# Draw each block from its script and the shared layer table
build/gds/%.gds: layout/%.py layout/layers.py
	@echo "drawing $@"
	python3 layout/$*.py $@

# Render the datasheet pictures of the layouts
png: $(BLOCKS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/render.py
	python3 layout/render.py $< $@

# Draw the datasheet plots at tt_1v80_27C
# Each script reruns its bench through signoff sim with one ngspice at a time, then a copy of the
# run's deck that writes the waveforms into build/plots.
PLOTS := doc/calibration.png doc/load_step.png doc/loop_gain.png doc/psrr.png
PLOT_INPUTS := doc/plots/waveforms.py signoff/ldo.toml signoff/ldo.limits.toml $(wildcard netlist/*.sp) \
	bench/ldo_load.sp bench/trim_code.sp $(GDS)

plots: $(PLOTS)

# Keep the plots serial under make -j, so no more than one bench runs at a time
.NOTPARALLEL: plots

doc/calibration.png: doc/plots/calibration.py bench/calibration.sp bench/calibration_core.sp build/ldo_cal.vvp $(PLOT_INPUTS)
	python3 doc/plots/calibration.py

doc/load_step.png: doc/plots/load_step.py bench/load_step.sp $(PLOT_INPUTS)
	python3 doc/plots/load_step.py

doc/loop_gain.png: doc/plots/loop_gain.py bench/loop.sp $(PLOT_INPUTS)
	python3 doc/plots/loop_gain.py

doc/psrr.png: doc/plots/psrr.py bench/psrr.sp $(PLOT_INPUTS)
	python3 doc/plots/psrr.py

# The project's own tests (the README names this command)
test: all
	python3 -m pytest -v tests

# Run each block's shortest bench at the crossings of the ranges, outside CI
# Two simulations at a time. The table is printed whether or not every row is met.
crossings: all
	@status=0; signoff run bench/crossings.toml --only spec -j 2 || status=$$?; \
	cat build/signoff/crossings/spec/table.md; exit $$status

# Re-calibrate after a reset at the sign-off corners, 50 uA and 1 uA, outside CI
# Six runs, two at a time, in about 6 minutes.
recalibration: all
	signoff sim bench/recalibration.toml recalibration -j 2 --out build/recalibration

# Measure the brown-out thresholds over 30 mismatch samples at the sign-off corners, outside CI
# Two simulations at a time, in about 11 minutes. The table gives each threshold's sigma and 3-sigma range.
brownout-spread:
	@status=0; signoff run bench/brownout_spread.toml --only spec -j 2 || status=$$?; \
	cat build/signoff/brownout_spread/spec/table.md; exit $$status

# Measure the divider's output error over 30 mismatch samples at the sign-off corners, outside CI
# Two simulations at a time, on the extracted layout, in about a minute.
divider-spread: build/gds/ldo_divider.gds
	@status=0; signoff run bench/divider_spread.toml --only spec -j 2 || status=$$?; \
	cat build/signoff/divider_spread/spec/table.md; exit $$status

# Extract the drawn divider, whose ratio the model reads
DIVIDER_EXTRACTED := build/extracted/ldo_divider.spice

$(DIVIDER_EXTRACTED): build/gds/ldo_divider.gds netlist/ldo_divider.sp
	signoff extract signoff/ldo_divider.toml ldo_divider

# Regenerate the model's record from the netlists as they are, outside CI
# The model bench at tt_1v80_27C with mismatch off, then 30 samples of the offset bench, two
# simulations at a time: about 4 minutes. Commit the record it writes.
model-record: all $(DIVIDER_EXTRACTED)
	python3 -m model.record --jobs 2

# Draw 10,000 mismatch seeds through the model for the datasheet
# The block figures come from model/block_parameters.json, which is refused when stale.
model-seeds:
	python3 -m model.seeds

# Predict the output error of the recorded sample with the divider as extracted, without simulation
# The record is refused when any file but the divider's netlist and layout differs from its digest.
model-check: $(DIVIDER_EXTRACTED)
	python3 -m model.ldo_model check

clean:
	rm -rf build
