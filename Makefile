# altseg build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/altseg.toml
CORNER ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all tables column bench test signoff plots layout layout-plots crossings clean

all: tables

tables: build/tables/switch_ron.csv

build/tables/switch_ron.csv: tools/tables.py
	$(PYTHON) tools/tables.py --out build/tables

column: tables layout
	$(SIGNOFF) sim $(CONFIG) column --corner $(CORNER)

bench: tables layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: tables layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do $(SIGNOFF) run $$config || exit 1; done

plots:
	$(PYTHON) tools/plot_column.py

layout:
	$(PYTHON) layout/segment.py --out build/gds/segment.gds

layout-plots: layout
	$(KLAYOUT_PYTHON) tools/plot_layout.py

crossings: layout
	$(PYTHON) tools/crossings.py --signoff $(SIGNOFF)

clean:
	rm -rf build
