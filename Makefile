PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables layout lvs-klayout test signoff crossings clean

all: tables layout

tables: build/tables/pmos_tt.csv

build/tables/pmos_tt.csv: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py --out build/tables

# PREAMPLIFIER LAYOUT
# Also writes doc/arela_preamp_layout.png
layout: build/gds/arela_preamp.gds

build/gds/arela_preamp.gds: layout/arela_preamp.py layout/kit_cells.py layout/plot_layout.py
	$(PYTHON) layout/arela_preamp.py --out $@ --png doc/arela_preamp_layout.png

# The kit's own LVS deck, beside signoff's Magic and netgen
lvs-klayout: build/gds/arela_preamp.gds
	$(PYTHON) layout/lvs_klayout.py --gds $< --out build/lvs

# CI reaches the kit's LVS through this target
test: lvs-klayout
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Block benches at the corners and their crossings, kept out of CI
crossings:
	$(PYTHON) benches/blocks/crossings.py --out build/crossings

clean:
	rm -rf build
