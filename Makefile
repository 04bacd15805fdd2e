# ----------------------------------------------------------------------------
# Makefile  build targets of the seabias IP
# ----------------------------------------------------------------------------

BUILD := build

.PHONY: all cosim calibrate test pytest signoff layout layout-png crossings loop-samples flow datasheet clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: cosim calibrate

# ----------------------------------------------------------------------------
# Main job, the calibration bench at the typical corner
# ----------------------------------------------------------------------------

calibrate: cosim layout
	signoff sim signoff/seabias.toml calibrate --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

# the arrangement tests read build/gds
pytest: cosim layout
	python3 -m pytest -q tests

signoff: cosim layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ----------------------------------------------------------------------------
# Corner crossings, outside CI
# ----------------------------------------------------------------------------

# Every crossing of process, supply, temperature and passives for the loops,
# the start-up and the wake-up, a reasoned subset for the other benches
# (benches/crossings.py), on every core.
CROSSING_BENCHES := ota,refloop,startup,wake,wake_short,wake_pulse,reference,dac,mirror,comparator,powerdown,supply,calibrate,calibrate_pd
CROSSING_DIR     := $(BUILD)/crossings

crossings: cosim layout
	rm -rf $(CROSSING_DIR)
	python3 benches/crossings.py $(CROSSING_DIR) --benches $(CROSSING_BENCHES)

# 100 fixed-seed samples of the gate-line loop at the crossing where VG needs
# its most (ss, 1.62 V, 85 C, R and C low), outside CI
LOOP_SAMPLES_DIR := $(BUILD)/loop_samples

loop-samples: cosim layout
	rm -rf $(LOOP_SAMPLES_DIR)
	signoff sim signoff/seabias_loop.toml ota --corner ss_hot_low_supply --samples 100 --out $(LOOP_SAMPLES_DIR)

# ----------------------------------------------------------------------------
# Layout of the analog blocks
# ----------------------------------------------------------------------------

GDS_DIR      := $(BUILD)/gds
LAYOUT_CELLS := seabias_ref seabias_dac seabias_mirror
LAYOUT_GDS   := $(LAYOUT_CELLS:%=$(GDS_DIR)/%.gds)

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/seabias_core.py
	python3 layout/seabias_core.py $(GDS_DIR)

# pictures of the blocks for the datasheet, committed
layout-png: layout
	python3 layout/layout_png.py $(GDS_DIR) doc $(LAYOUT_CELLS)

# ----------------------------------------------------------------------------
# Place and route of the SAR logic
# ----------------------------------------------------------------------------

FLOW_DIR := $(BUILD)/sar_flow

flow:
	SIGNOFF_DIR=$(abspath $(FLOW_DIR)) python3 benches/sar_flow.py

# ----------------------------------------------------------------------------
# Datasheet, from the last sign-off run
# ----------------------------------------------------------------------------

# reads build/signoff as `make signoff` left it, so it has no prerequisite
datasheet:
	python3 doc/datasheet.py $(BUILD)/signoff

# ----------------------------------------------------------------------------
# d_cosim library of the SAR logic
# ----------------------------------------------------------------------------

COSIM_DIR     := $(BUILD)/cosim
COSIM_TOP     := seabias_sar_cosim
COSIM_LIB     := $(COSIM_DIR)/$(COSIM_TOP).so
COSIM_SOURCES := rtl/seabias_sar.sv rtl/seabias_sar_cosim.sv

# vlnggen names the library after the first source ending in .v, so the
# wrapper is linked in under that name. The compiler flags are set here so
# that none (-march=native in particular) come in from the environment or
# the make command line.
# --x-initial-edge lets an RST_N held low from time zero reset the logic at
# once. Without it the code reads 000000 until the first CLK edge.
COSIM_FLAGS := --top-module $(COSIM_TOP) --x-initial-edge -Wall

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(CURDIR)/rtl/$(COSIM_TOP).sv $(COSIM_DIR)/$(COSIM_TOP).v
	cd $(COSIM_DIR) && env -u CFLAGS -u CPPFLAGS -u MAKEFLAGS -u MFLAGS CXXFLAGS=-O1 \
	    ngspice vlnggen -- $(COSIM_FLAGS) $(COSIM_TOP).v $(CURDIR)/rtl/seabias_sar.sv
	test -f $@

clean:
	rm -rf $(BUILD)
