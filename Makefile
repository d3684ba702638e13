# ==============================================================
# Makefile   Build, read and test the column read path
# ==============================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP     := build/cosim/cosim_top.vvp

.PHONY: build read test pytest signoff gmid column sensitivity noise clean

# --------------------------------------------------------------
# Build
# --------------------------------------------------------------

build: $(VVP) column

$(VVP): rtl/sequencer.sv benches/rtl/cosim_top.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s cosim_top -o $@ benches/rtl/cosim_top.sv rtl/sequencer.sv

column:
	$(PYTHON) scripts/column.py
	git diff --exit-code -- spice/column.spice

gmid:
	$(PYTHON) scripts/gmid.py --work build/gmid

# --------------------------------------------------------------
# Main job: whole-circuit read at tt
# --------------------------------------------------------------

read: build
	signoff sim signoff/readpath.toml read --corner tt --schematic --out build/read

# --------------------------------------------------------------
# Offset shares and noise, nominal models
# --------------------------------------------------------------

SENSITIVITY_CORNERS ?= ss_cold sf_cold

sensitivity: build
	@for corner in $(SENSITIVITY_CORNERS); do \
	    $(PYTHON) scripts/sensitivity.py --corner $$corner || exit 1; \
	done

noise: build
	$(PYTHON) scripts/noise.py --corner ss_cold

# --------------------------------------------------------------
# Tests
# --------------------------------------------------------------

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
