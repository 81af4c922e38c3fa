# CLODRA make targets
PYTHON ?= python3
CONFIG := signoff/clodra.toml
CORNER ?= tt
CROSSINGS_JOBS ?= 1
export TMPDIR ?= /tmp

.PHONY: lock behavioural test rtl flow sizing layout signoff results bench crossings clean

# main job: closed loop at the typical corner on transistors
lock: layout
	PLOT_DIR=$(CURDIR)/doc/plots signoff sim $(CONFIG) lock --corner $(CORNER)

# same loop with every block behavioural
behavioural: layout
	CLODRA_BEHAVIOURAL=all PLOT_DIR=$(CURDIR)/build/plots signoff sim $(CONFIG) lock --corner $(CORNER)

# one bench at one corner: make bench BENCH=vco CORNER=ss
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

rtl:
	$(MAKE) -C rtl sim synth

# logic through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/flow.py

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# ring GDS, which signoff/ring.toml reads for drc, lvs and pex
layout:
	$(PYTHON) layout/ring.py

signoff: layout
	signoff run $(CONFIG)

# block benches at the crossings of the ranges, outside CI, and their write-up
# The pfd and vco benches run two ngspice processes each, so a job can take two cores.
crossings: layout
	$(PYTHON) doc/crossings.py stamp -j $(CROSSINGS_JOBS)
	-signoff run crossings/crossings.toml -j $(CROSSINGS_JOBS) -v | tee build/crossings/signoff.log
	$(PYTHON) doc/crossings.py write

# README results table from the last signoff run
results:
	$(PYTHON) doc/results.py

clean:
	rm -rf build
