PYTHON ?= python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables layout extracted lvs-klayout model model-sweep test signoff crossings breakdown datasheet clean

all: tables layout extracted model

tables: build/tables/pmos_tt.csv

build/tables/pmos_tt.csv: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py --out build/tables

# PREAMPLIFIER LAYOUT
# Also writes doc/arela_preamp_layout.png
layout: build/gds/arela_preamp.gds

build/gds/arela_preamp.gds: layout/arela_preamp.py layout/kit_cells.py layout/plot_layout.py
	$(PYTHON) layout/arela_preamp.py --out $@ --png doc/arela_preamp_layout.png

# Magic's extraction with each device's fingers merged, which the channel benches simulate.
# 960 separate replica fingers stalled the power-down transients, and the late paths' rhigh
# bodies, as loose nets, filled the matrix; their units in series cost operating points
# (design notes, late paths' run time).
extracted: build/extracted/arela_preamp_merged.spice

build/extracted/arela_preamp_merged.spice: build/gds/arela_preamp.gds layout/merge_fingers.py
	signoff extract signoff/arela_preamp.toml arela_preamp
	$(PYTHON) layout/merge_fingers.py build/extracted/arela_preamp.spice --out $@

# The kit's own LVS deck, beside signoff's Magic and netgen
lvs-klayout: build/gds/arela_preamp.gds
	$(PYTHON) layout/lvs_klayout.py --gds $< --out build/lvs

model: build/model/arela_channel.osdi

build/model/arela_channel.osdi: model/arela_channel.va
	mkdir -p build/model
	openvaf model/arela_channel.va -o $@

# CI reaches the kit's LVS through this target
test: lvs-klayout model
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Block benches at the corners and their crossings, kept out of CI
crossings:
	$(PYTHON) benches/blocks/crossings.py --out build/crossings

# Wake baseline error by device, 40 schematic samples at one corner, kept out of CI
CORNER ?= ff_hot
breakdown:
	$(PYTHON) benches/breakdown.py --corner $(CORNER) --out build/breakdown

# Model at every corner, all codes, 0.1 Hz to 100 kHz and a 1 s wake-up, kept out of CI
model-sweep: model
	@mkdir -p build/model_sweep; status=0; \
	for corner in tt ss_cold ff_hot; do \
		signoff sim model/sweep.toml sweep --corner $$corner -j 1 --out build/model_sweep/$$corner \
			2>&1 | tee build/model_sweep/$$corner.log; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; exit $$status

# Datasheet plots and electrical table from a sign-off run folder, RUN=folder for another run.
# They are copied to doc/ only when every one of them is made.
RUN ?= build/signoff/arela
datasheet:
	$(PYTHON) doc/plots.py $(RUN) --out build/datasheet --doc doc

clean:
	rm -rf build
