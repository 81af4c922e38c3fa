# CLODRA make targets
PYTHON ?= python3
CONFIG := signoff/clodra.toml
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: lock behavioural test rtl sizing layout signoff results bench clean

# main job: closed loop at the typical corner on transistors
lock:
	PLOT_DIR=$(CURDIR)/doc/plots signoff sim $(CONFIG) lock --corner $(CORNER)

# same loop with every block behavioural
behavioural:
	CLODRA_BEHAVIOURAL=all PLOT_DIR=$(CURDIR)/build/plots signoff sim $(CONFIG) lock --corner $(CORNER)

# one bench at one corner: make bench BENCH=vco CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

rtl:
	$(MAKE) -C rtl sim synth

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# ring GDS, which signoff/ring.toml reads for drc, lvs and pex
layout:
	$(PYTHON) layout/ring.py

signoff:
	signoff run $(CONFIG)

# README results table from the last signoff run
results:
	$(PYTHON) doc/results.py

clean:
	rm -rf build
