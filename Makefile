# Bedrock current VGA

BENCH  ?= wake
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include build.mk

.PHONY: all test sim unit clean

# Build the controller library, then run the whole circuit at typical
all: cosim
	@echo "vga: wake-up at tt"
	signoff sim signoff/vga.toml wake --corner tt
	@echo "vga: gain at every setting at tt"
	signoff sim signoff/vga.toml function --corner tt

# The project's own tests, then sign-off on every configuration
test: cosim unit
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

# One bench at one corner
sim: cosim
	signoff sim signoff/vga.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
