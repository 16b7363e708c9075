# knit-rail build and checks

SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PROGRAMS := march checker mismatch active energy sleep
VVP := $(PROGRAMS:%=build/cosim/%.vvp)
HOST_SOURCES := benches/knit_host.sv rtl/knit_sequencer.sv

.PHONY: all netlist benches cosim layout sim test pytest signoff write-margin crossings clean

all: cosim

# Write the generated netlists and bench data
netlist:
	$(PYTHON) netlist/gen_decoder.py netlist/knit_decoder.spice
	$(PYTHON) netlist/gen_rail.py netlist/knit_rail.spice

benches:
	$(PYTHON) benches/gen_slice.py benches/knit_slice.spice
	$(PYTHON) netlist/gen_rail.py --metered benches/knit_rail_metered.spice
	$(PYTHON) benches/gen_initial.py benches/checker_initial.inc
	$(PYTHON) benches/gen_initial.py --state zeros benches/sleep_zeros_initial.inc
	$(PYTHON) benches/gen_initial.py --state ones benches/sleep_ones_initial.inc

# Draw the column
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/knit_column.py build/gds/knit_column.gds

# Compile one host program a bench
cosim: $(VVP)

build/cosim/%.vvp: $(HOST_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ -DPROGRAM_$(shell echo $* | tr a-z A-Z) $(HOST_SOURCES)

# Run the typical march
sim: cosim
	signoff sim signoff/knit_rail.toml march --corner tt

# Run the project's own tests, then sign-off on every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Size the cell from its write margin over 30 seeds
write-margin:
	$(PYTHON) measure/write_margin.py

# Run the shortest benches at the corner crossings into doc/corner_crossings.rst
crossings: cosim layout
	$(PYTHON) measure/crossings.py

clean:
	rm -rf build spec
