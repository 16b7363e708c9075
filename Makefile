# knit-rail build and checks

SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MACRO_CONFIG := signoff/knit_rail.toml

# Back the simulators' heaps with transparent huge pages
# The kit's transistor subcircuits give every device its own copy of the PSP model, about 340 MB in a macro
# run. A lone run of the first 40 ns of the typical checker took 12 to 15% less time with them and wrote the
# same raw data byte for byte; eight at once gained 7% in one trial and nothing in another.
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1

PROGRAMS := march checker mismatch active energy sleep
VVP := $(PROGRAMS:%=build/cosim/%.vvp)
HOST_SOURCES := benches/knit_host.sv rtl/knit_sequencer.sv

.PHONY: all netlist benches cosim layout sim test pytest signoff write-margin crossings flow flow-pins temperature figures clean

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

# The macro's long runs set the time, so the other configurations run beside it at low priority, on the
# cores that its last runs leave idle. Their logs are printed when the macro's run has ended.
signoff: cosim layout
	@mkdir -p build/logs
	@status=0; side=(); \
	for config in $(filter-out $(MACRO_CONFIG),$(CONFIGS)); do \
		log=build/logs/$$(basename $$config .toml).log; \
		echo "signoff run $$config, at low priority, into $$log"; \
		nice -n 10 signoff run $$config > $$log 2>&1 & side+=("$$!:$$config:$$log"); \
	done; \
	echo "signoff run $(MACRO_CONFIG)"; \
	signoff run $(MACRO_CONFIG) || status=1; \
	for entry in "$${side[@]}"; do \
		IFS=: read -r pid config log <<< "$$entry"; \
		wait $$pid || status=1; \
		echo "signoff run $$config:"; \
		cat $$log; \
	done; \
	exit $$status

# Size the cell from its write margin over 30 seeds
write-margin:
	$(PYTHON) measure/write_margin.py

# Run the shortest benches at the corner crossings into doc/corner_crossings.rst
crossings: cosim layout
	$(PYTHON) measure/crossings.py

# Run the sequencer through the stock OpenROAD flow into build/flow and time it
flow:
	FLOW_HOME=$(FLOW_HOME) $(PYTHON) flow/run.py

# Measure the decoder and footer inputs that the flow's constraints load the sequencer with
flow-pins:
	@mkdir -p build/pins
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/pins/.spiceinit
	echo "set num_threads=1" >> build/pins/.spiceinit
	set -o pipefail; cd build/pins && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 ngspice -b $(CURDIR)/flow/input_pins.sp | grep '_ff '

# Sweep the model bench over temperature at ss for the datasheet
temperature: cosim layout
	signoff sim signoff/knit_rail.toml model --corner ss --at temp=-40,-10,20,50,80,105 -j 3 --out build/signoff/temperature

# Rewrite the datasheet's plots and result tables from build/signoff/knit_rail and the sweep
figures:
	$(PYTHON) -m pip install -q -r doc/figures/requirements.txt
	$(PYTHON) doc/figures/datasheet_plots.py build/signoff/knit_rail --sweep build/signoff/temperature
	$(PYTHON) doc/datasheet_tables.py build/signoff/knit_rail --run "$(RUN)"

clean:
	rm -rf build spec
