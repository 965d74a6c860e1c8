# Bedrock current VGA

BENCH  ?= wake
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3

include build.mk

.PHONY: all test sim unit layout layout-image crossings curves logic logic-build flow clean

# Build the controller library, then run the whole circuit at typical
all: cosim layout
	@echo "vga: wake-up at tt"
	signoff sim signoff/vga.toml wake --corner tt
	@echo "vga: gain at every setting at tt"
	signoff sim signoff/vga.toml function --corner tt

# The project's own tests, then sign-off on every configuration
test: cosim unit layout
	@for config in $(CONFIGS); do \
	  echo "test: signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

unit: cosim
	@echo "test: measurement scripts"
	python3 -m pytest -q tests
	@echo "test: controller in d_cosim"
	bash tests/test_ctrl_cosim.sh
	@echo "test: trim DAC at tt"
	bash tests/test_trim_dac.sh

# Draw the mirror; the GDS stays in build/
layout:
	@echo "layout: drawing the mirror"
	$(PYTHON_EXE) layout/mirror.py build/layout/mirror.gds

# Picture of the mirror for the documents
layout-image: layout
	$(PYTHON_EXE) layout/mirror_image.py build/layout/mirror.gds doc/mirror_layout.png

# Datasheet curves from the last sign-off run; needs matplotlib
curves:
	python3 doc/curves.py --spec build/signoff/vga/spec --corner tt --out doc/curves

# One bench at one corner
sim: cosim layout
	signoff sim signoff/vga.toml $(BENCH) --corner $(CORNER)

# Compile the controller benches in Icarus
logic-build:
	@echo "logic: compiling the controller benches"
	@mkdir -p build/logic
	iverilog -g2012 -s vga_logic_bench -o build/logic/logic.vvp \
	  benches/logic/vga_logic_bench.sv rtl/vga_ctrl.sv model/vga_model.sv
	iverilog -g2012 -s vga_reset_bench -o build/logic/reset.vvp \
	  benches/logic/vga_reset_bench.sv rtl/vga_ctrl.sv

# Run the controller's self-checking bench and its reset test
logic: logic-build
	python3 benches/logic.py
	python3 benches/reset.py

# Each block's shortest bench at the crossings of the ranges, outside CI
CROSSING_BENCHES ?= startup dac_wake comparator gain loop dac_loop vcas_loop hold_loop wake pedestal dark_op
CROSSING_CORNERS ?= ss_cold ff_hot_low_supply ss_rc_low ff_rc_high
crossings: cosim layout
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim signoff/crossings/vga.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	    grep -E "^$$bench $$corner|^row " build/crossings/$$bench.$$corner.log; \
	  done; \
	done
	python3 doc/crossings.py --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS)

# Controller through the flow: slack, routing violations, power at tt
flow:
	@echo "flow: controller through OpenROAD-flow-scripts"
	python3 benches/flow.py

clean:
	rm -rf build

# Records of the real-number model at typical, outside CI
MODEL_DIR := build/model

.PHONY: model-records model-trim model-gain model-wake

model-records: model-trim model-gain model-wake

# Input-node error against the trim code
model-trim:
	@mkdir -p $(MODEL_DIR)
	@echo "model: trim transfer, codes 0 to 63"
	iverilog -g2012 -o $(MODEL_DIR)/trim model/trim_tb.sv model/vga_model.sv
	vvp -n $(MODEL_DIR)/trim +out=$(MODEL_DIR)/trim_transfer.txt > $(MODEL_DIR)/trim.log
	@grep "^trim:" $(MODEL_DIR)/trim.log

# Gain and closed-loop pole over four decades at each setting
model-gain:
	@mkdir -p $(MODEL_DIR)
	@echo "model: gain over four decades at each setting"
	iverilog -g2012 -o $(MODEL_DIR)/sweep model/sweep_tb.sv model/vga_model.sv
	vvp -n $(MODEL_DIR)/sweep +out=$(MODEL_DIR)/gain_sweep.txt > $(MODEL_DIR)/sweep.log
	@grep "^sweep:" $(MODEL_DIR)/sweep.log

# Wake sequence of the controller and the model over 20 pre-trim offsets
model-wake:
	@mkdir -p $(MODEL_DIR)
	@echo "model: wake over 20 pre-trim offsets"
	iverilog -g2012 -o $(MODEL_DIR)/wake model/wake_tb.sv model/vga_model.sv rtl/vga_ctrl.sv
	vvp -n $(MODEL_DIR)/wake +out=$(MODEL_DIR)/wake_offsets.txt > $(MODEL_DIR)/wake.log; \
	  status=$$?; grep "^wake:" $(MODEL_DIR)/wake.log; exit $$status
