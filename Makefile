PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables test signoff crossings clean

all: tables

tables: build/tables/pmos_tt.csv

build/tables/pmos_tt.csv: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py --out build/tables

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Block benches at the corners and their crossings, kept out of CI
crossings:
	$(PYTHON) benches/blocks/crossings.py --out build/crossings

clean:
	rm -rf build
