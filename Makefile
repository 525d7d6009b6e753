# SIENCA make targets. Python runs from .venv (made here); ngspice and signoff come from the machine.
#   make tables   gm/ID, fT and gamma tables of sg13_lv at typical (build/tables/)
#   make size     widths from the plan's targets, each device's simulated gm, k and k_c, the noise table
#   make sim      every bench once at CORNER (default typical) through `signoff sim`
#   make trim     the trim bench by hand at CORNER: every code's transistor NF, the picked code's figures
#   make crossings  trim, supply and off benches at the corner crossings (outside CI): doc/crossings.md;
#                 CORE=extracted takes build/extracted/sienca_core.spice in place of netlist/sienca_core.sp
#   make unit     the unit tests of the product code (pytest)
#   make test     what CI runs: tables, size and unit, then `signoff run signoff/sienca.toml`, whole
CORNER ?= typical
CORE ?= schematic
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
BENCHES := ac stab enable supply off iip3 trim

.PHONY: venv tables size sim trim crossings unit test clean
venv: $(VENV)/done
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: venv
	python -m sienca.tables

size: tables
	python -m sienca.size

sim: venv
	for b in $(BENCHES); do signoff sim signoff/sienca.toml $$b --corner $(CORNER) || exit 1; done

trim: venv
	python -m sienca.trim $(CORNER)

crossings: venv
	python -m sienca.crossings --core $(CORE)

unit: venv
	python -m pytest -q tests

test: tables size unit
	signoff run signoff/sienca.toml

clean:
	rm -rf build
