# Bedrock current VGA

BENCH  ?= wake
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3

include build.mk

.PHONY: all test sim unit layout layout-image crossings flow clean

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

# One bench at one corner
sim: cosim layout
	signoff sim signoff/vga.toml $(BENCH) --corner $(CORNER)

# Each block's shortest bench at the crossings of the ranges, outside CI
CROSSING_BENCHES ?= startup dac_wake comparator gain loop dac_loop vcas_loop hold_loop wake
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
