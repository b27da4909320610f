PYTHON ?= python3
export PDK := ihp-sg13g2
VENV := .venv
# run from the tree, so that a patched copy of the project runs its own code
ILISIZE := $(VENV)/bin/python -m ilisize
CELL := vector_modulator
SIZES := sizes/$(CELL).toml
SOURCES := $(wildcard ilisize/*.py ilisize/layout/*.py) pyproject.toml

.PHONY: all netlist layout extract table characterise size optimise signoff inductance symmetry spacing test clean

all: signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlist: cells/$(CELL).spice

layout: build/gds/$(CELL).gds

cells/$(CELL).spice: $(SIZES) $(SOURCES) $(VENV)/installed
	$(ILISIZE) netlist --sizes $(SIZES) --out $@

build/gds/$(CELL).gds: $(SIZES) $(SOURCES) $(VENV)/installed
	$(ILISIZE) layout --sizes $(SIZES) --out $@

extract: build/extracted/$(CELL)_rc.spice

# Magic's netlist from signoff extract, with the drawn wire resistance, and a second with the inductance as well
build/extracted/$(CELL)_rc.spice: cells/$(CELL).spice build/gds/$(CELL).gds
	$(ILISIZE) extract --sizes $(SIZES) --out $@ --inductance build/extracted/$(CELL)_rlc.spice

# The state table is its own step and never a prerequisite, so a build never refits it.
table: $(VENV)/installed
	$(ILISIZE) table --sizes $(SIZES) --out cells

TABLE_BENCHES := benches/vga_sweep.sp benches/range.sp $(wildcard benches/*.inc) benches/states_post.py benches/data_file.py

# The order-only GDS keeps the two builds from drawing the same PCells into build/devices at once.
build/table/$(CELL)_states.csv: $(SIZES) $(SOURCES) $(TABLE_BENCHES) signoff/$(CELL).limits.toml $(VENV)/installed | build/gds/$(CELL).gds
	$(ILISIZE) table --sizes $(SIZES) --out build/table

# The characterisation is its own step and never a prerequisite, so a build never sweeps the kit again.
characterise: $(VENV)/installed
	$(ILISIZE) characterise

# The first sizing is its own step and never a prerequisite, so a build never overwrites sizes changed since.
size: $(VENV)/installed
	$(ILISIZE) size --out $(SIZES)

# The study is its own step and never a prerequisite. It runs the tuned study and the random baseline with the same
# count of trials and seed, then reports both and plots their convergence.
OPTIMISE_TRIALS ?= 200
optimise: $(VENV)/installed
	$(ILISIZE) optimise run --study $(CELL)_tpe --sampler tpe --trials $(OPTIMISE_TRIALS)
	$(ILISIZE) optimise run --study $(CELL)_random --sampler random --trials $(OPTIMISE_TRIALS)
	$(ILISIZE) optimise report --studies $(CELL)_tpe $(CELL)_random

signoff: cells/$(CELL).spice build/gds/$(CELL).gds build/extracted/$(CELL)_rc.spice build/table/$(CELL)_states.csv
	signoff run signoff/$(CELL).toml

# The sign-off takes no inductor in an extracted netlist, so the netlist with the wire inductance runs through the
# states and range benches here.
inductance: build/extracted/$(CELL)_rc.spice
	$(ILISIZE) check inductance --netlist build/extracted/$(CELL)_rlc.spice

symmetry: cells/$(CELL).spice build/gds/$(CELL).gds
	$(ILISIZE) check symmetry --netlist cells/$(CELL).spice --gds build/gds/$(CELL).gds

# The kit's DRC deck, which the sign-off runs, finds no pair of wide lines too close, so the wide-line spacing rules
# are checked here as well.
spacing: build/gds/$(CELL).gds
	$(ILISIZE) check spacing --gds build/gds/$(CELL).gds

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
