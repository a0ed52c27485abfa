# Retention LDO build

PDK_ROOT ?= /opt/pdk
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL := rtl/ldo_cal_cosim.sv rtl/ldo_cal.sv
IVERILOG_FLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

GDS := build/gds/ldo_erramp.gds

.PHONY: all rtl layout png test clean crossings model-seeds model-check

all: rtl layout

rtl: build/ldo_cal.vvp

# Compile the co-simulation image
# The kit models go in as libraries, so only the cells the logic uses are elaborated.
build/ldo_cal.vvp: $(RTL)
	@mkdir -p build
	@echo "compiling $@"
	iverilog $(IVERILOG_FLAGS) -s ldo_cal_cosim -o $@ $(RTL) \
		-l $(CELL_VERILOG)/primitives.v -l $(CELL_VERILOG)/sky130_fd_sc_hd.v

layout: $(GDS)

# Draw the error amplifier
$(GDS): layout/ldo_erramp.py
	@echo "drawing $@"
	python3 layout/ldo_erramp.py $@

# Render the datasheet picture of the layout
png: doc/ldo_erramp_layout.png

doc/ldo_erramp_layout.png: $(GDS) layout/render.py
	python3 layout/render.py $(GDS) $@

# The project's own tests (the README names this command)
test: all
	python3 -m pytest -v tests

# Run each block's shortest bench at the crossings of the ranges, outside CI
# Two simulations at a time. The table is printed whether or not every row is met.
crossings: all
	@status=0; signoff run bench/crossings.toml --only spec -j 2 || status=$$?; \
	cat build/signoff/crossings/spec/table.md; exit $$status

# Draw 10,000 mismatch seeds through the model for the datasheet
# The block figures come from the run recorded in model/block_parameters.json.
model-seeds:
	python3 -m model.seeds

# Predict the output error of the recorded sample with the divider as drawn, without simulation
model-check:
	python3 -m model.ldo_model check

clean:
	rm -rf build
