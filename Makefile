# ----------------------------------------------------------------------------
# Makefile  build targets of the seabias IP
# ----------------------------------------------------------------------------

BUILD := build

.PHONY: all cosim calibrate test pytest signoff clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: cosim calibrate

# ----------------------------------------------------------------------------
# Main job, the calibration bench at the typical corner
# ----------------------------------------------------------------------------

calibrate: cosim
	signoff sim signoff/seabias.toml calibrate --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest: cosim
	python3 -m pytest -q tests

signoff: cosim
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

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
