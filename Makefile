# altseg build and checks
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/altseg.toml
CORNER ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all venv tables logic column bench test signoff plots layout layout-plots crossings convergence datasheet clean

all: tables

# the pinned Python packages, in a venv that also sees the system's own (the klayout module)
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: build/tables/switch_ron.csv

build/tables/switch_ron.csv: tools/tables.py | venv
	$(PYTHON) tools/tables.py --out build/tables

# the sequencer and decoder as a Verilator library for the column bench's d_cosim instance
LOGIC_SOURCES := benches/lib/column_logic.v rtl/row_sequencer.sv rtl/row_decoder.sv

logic: build/logic/column_logic.so

build/logic/column_logic.so: $(LOGIC_SOURCES)
	rm -rf build/logic
	mkdir -p build/logic
	cd build/logic && ngspice -b vlnggen $(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/logic/vlnggen.log; exit 1; }

# the column read at one corner, about 20 minutes at tt; signoff's own rows go to build/column_CORNER.log
column: tables layout logic
	@echo "column bench at $(CORNER), about 20 minutes"
	@$(SIGNOFF) sim $(CONFIG) column --corner $(CORNER) > build/column_$(CORNER).log 2>&1 || { cat build/column_$(CORNER).log; exit 1; }
	@$(PYTHON) tools/column_table.py build/signoff/$(basename $(notdir $(CONFIG))).sim.column/spec/column/$(CORNER) --corner $(CORNER)
	@echo "every row of the bench: build/column_$(CORNER).log"

bench: tables layout logic
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: venv
	$(PYTHON) -m pytest -q tests

signoff: tables layout logic
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do $(SIGNOFF) run $$config || exit 1; done

plots:
	$(PYTHON) tools/plot_column.py

layout: venv
	$(PYTHON) layout/segment.py --out build/gds/segment.gds --tile build/gds/segment_tile.gds --stack build/gds/segment_stack.gds

layout-plots: layout
	$(KLAYOUT_PYTHON) tools/plot_layout.py

crossings: layout
	$(PYTHON) tools/crossings.py --signoff $(SIGNOFF)

# column and history at tt and swing at ss_cold, at their own tolerance and ten times tighter, outside CI
convergence: tables layout logic
	$(PYTHON) tools/convergence.py --signoff $(SIGNOFF) $(BENCHES)

# datasheet plots and results tables from the last signoff run of both configurations
datasheet:
	$(PYTHON) tools/plot_datasheet.py build/signoff/altseg
	$(PYTHON) tools/datasheet_table.py build/signoff/altseg build/signoff/segment

clean:
	rm -rf build
