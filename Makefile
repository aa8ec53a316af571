# bodkin-lo: builds, measurement tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/lo_fcount_cosim.vvp

.PHONY: all cosim model tables sim test check corners-crossed lock-range clean layout extract flow counter-plot

all: cosim

# counter RTL for ngspice's d_cosim
cosim: $(COSIM)

$(COSIM): rtl/lo_fcount.sv rtl/lo_fcount_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# Verilog-A tank model for the vco_model bench
model: build/model/lo_vco.osdi

build/model/lo_vco.osdi: model/lo_vco.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# lo_core's layout, drawn from the schematic's sizes
layout: build/gds/lo_core.gds

build/gds/lo_core.gds: layout/lo_core.py cells/lo_core.spice
	$(PYTHON) -m layout.lo_core

# lo_core's extracted netlist with its parallel fingers merged, which the sign-off simulates
extract: build/merged/lo_core.spice

build/merged/lo_core.spice: build/gds/lo_core.gds cells/lo_core.spice layout/merge.py measure/stress.py
	signoff extract signoff/lo_core.toml lo_core -D merged=
	mkdir -p $(dir $@)
	$(PYTHON) -m layout.merge build/extracted/lo_core.spice $@ cells/lo_core.spice

# counter through the stock ORFS flow (sky130hd, slow and fast corners) into build/flow
flow:
	NUM_CORES=2 bash flow/run.sh build/flow

# counter layout plot from the routed GDS
counter-plot:
	$(PYTHON) doc/counter_plot.py build/flow

# gm/ID tables under build/gmid
tables:
	$(PYTHON) -m sizing.gmid

# the whole LO at the typical corner, printing its figures
sim: cosim
	signoff sim signoff/bodkin_lo.toml lo_top --corner tt

# measurement code tests
test:
	$(PYTHON) -m pytest -q tests

# tests, then every sign-off configuration, then the open items
check: cosim model extract test
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# short benches of every block at the four crossed corners, outside CI; figures in build/crossed
corners-crossed: cosim
	$(PYTHON) -m benches.crossed_corners -j 3

# buffer lock over the whole tuned range and the detector at every code, at the four locked
# corners, outside CI; writes doc/lock_range.csv and doc/detector_codes.csv (77 minutes on 2 cores)
lock-range:
	$(PYTHON) -m benches.lock_range -j 2

clean:
	rm -rf build
