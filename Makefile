# Bedrock current VGA

BENCH  ?= wake
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3

include build.mk

.PHONY: all test sim unit layout layout-image clean

# Build the controller library, then run the whole circuit at typical
all: cosim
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
sim: cosim
	signoff sim signoff/vga.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
