# altseg build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/altseg.toml
CORNER ?= tt

.PHONY: all tables column bench test signoff plots clean

all: tables

tables: build/tables/switch_ron.csv

build/tables/switch_ron.csv: tools/tables.py
	$(PYTHON) tools/tables.py --out build/tables

column: tables
	$(SIGNOFF) sim $(CONFIG) column --corner $(CORNER)

bench: tables
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: tables
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do $(SIGNOFF) run $$config || exit 1; done

plots:
	$(PYTHON) tools/plot_column.py

clean:
	rm -rf build
