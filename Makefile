# ==============================================================
# Makefile   Build, read and test the column read path
# ==============================================================

PYTHON  ?= python3
SETUP   := build/venv/.packages
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP     := build/cosim/cosim_top.vvp

.PHONY: setup build read test pytest signoff gmid column metered layout png crossings sensitivity noise flow model-plot clean

# --------------------------------------------------------------
# Build
# --------------------------------------------------------------

setup: $(SETUP)

$(SETUP): scripts/setup.sh
	scripts/setup.sh

build: $(SETUP) $(VVP) column metered layout

$(VVP): rtl/sequencer.sv benches/rtl/cosim_top.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s cosim_top -o $@ benches/rtl/cosim_top.sv rtl/sequencer.sv

column:
	$(PYTHON) scripts/column.py
	git diff --exit-code -- spice/column.spice

metered:
	$(PYTHON) scripts/metered_top.py
	git diff --exit-code -- benches/readpath_metered.spice

layout:
	$(PYTHON) layout/core.py

png: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py

gmid:
	$(PYTHON) scripts/gmid.py --work build/gmid

# --------------------------------------------------------------
# Main job: whole-circuit read at tt
# --------------------------------------------------------------

# The last line is the verdict from signoff's own row lines and the
# pending list. Like signoff's OPEN, a pending miss does not fail make;
# a wrong read, a missing tool or any other miss does.
read: build
	@signoff sim signoff/readpath.toml read --corner tt --out build/read 2>&1 | tee build/read.log; \
	if [ -f build/read/spec/read/tt/read.dat ]; then \
	    $(PYTHON) scripts/plots.py --run build/read --out build/read --only read \
	        && echo "read waveforms: build/read/read_tt.png"; \
	fi; \
	$(PYTHON) scripts/read_verdict.py --log build/read.log

# --------------------------------------------------------------
# Crossings outside the sign-off corners, recorded in doc/
# --------------------------------------------------------------

crossings: build
	$(PYTHON) scripts/crossings.py --out build/crossings --doc doc/crossings.rst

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
# Sequencer through the stock OpenROAD flow, into build/flow
# --------------------------------------------------------------

flow:
	flow/flow.sh

# --------------------------------------------------------------
# Model delay law against a latch sweep, recorded in doc/plots
# --------------------------------------------------------------

model-plot: build
	$(PYTHON) scripts/model_plot.py --out build/model_plot --doc doc/plots

# --------------------------------------------------------------
# Tests
# --------------------------------------------------------------

test: build pytest signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
