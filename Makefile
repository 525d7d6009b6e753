# SIENCA make targets. Python runs from .venv (made here); ngspice and signoff come from the machine.
#   make tables   gm/ID, fT and gamma tables of sg13_lv at typical (build/tables/)
#   make size     widths from the plan's targets, each device's simulated gm, k and k_c, the noise table
#   make sim      every bench once at CORNER (default typical) through `signoff sim`, after building what they
#                 simulate (the venv, the core's drawing and its extraction: make extract)
#   make trim     the trim bench by hand at CORNER on the extracted core (CORE=schematic: the schematic): the 16
#                 codes at the test condition (1.2 V, 27 C: each code's supply current and model NF), the held code,
#                 then the 16 codes at the corner's own supply and temperature and the figures at the held code
#   make model    the model bench by hand at CORNER (CORE as for trim): the model against .noise at code 1000
#   make crossings  trim, supply and off benches at the corner crossings (outside CI), the nominal draw and 20
#                 mismatch seeds each (the trim bench on the seeds, M1-M8's and the bias's least margins):
#                 doc/crossings.md, on the extracted core (CORE=schematic takes netlist/sienca_core.sp); XJOBS runs
#                 at once (default 6; about 12 min)
#   make board    NF, S11 and gain with the board's L_IN 10 % low and high (outside CI): doc/board_inductor.md
#   make linearity  two-tone IIP3 at typical, slow, fast and slow_hot, input P1dB at typical (outside CI):
#                 doc/linearity.md
#   make touchstone  the macro's differential two-port at typical and fast (outside CI): doc/sienca_*.s2p
#   make montecarlo  the trim bench on MC_SAMPLES mismatch seeds at typical (default 100, MC_JOBS cores, default 8;
#                 outside CI) on the extracted core: doc/montecarlo.md (sienca/montecarlo.py)
#   make datasheet  doc/datasheet.md and its curves (doc/datasheet_*.png) from the last `signoff run
#                 signoff/sienca.toml` (build/signoff/sienca/), the model and the records under doc/; with a part
#                 missing it fails, naming it, and leaves a draft in build/datasheet/ (sienca/datasheet.py)
#   make unit     the unit tests of the product code (pytest)
#   make gds      draws the core (layout/sienca_core.py, gdstk): build/gds/sienca_core.gds, nothing else
#   make layout   make extract, then DRC, LVS and the extraction's check: `signoff run signoff/sienca_core.toml
#                 --only drawn` (`python layout/sienca_core.py --gate-r` prints each device's gate resistance)
#   make extract  Magic's extraction of the core (`signoff extract`), its parallel fingers made one device
#                 each (sienca/merge.py), each of M1-M8's drawn gate path resistances in series with its gates
#                 and checked against the layout's (sienca/gate_path.py): build/extracted/sienca_core.merged.spice,
#                 the netlist signed off
#   make gate-r   the record of those gate resistors: their values at -40, 27 and 85 C as ngspice takes them,
#                 the kit's own gate term, NF with them and without (sienca/gate_r.py): doc/gate_resistance.md
#   make currents  M1-M8's drain currents at fast, 1.32 V, 85 C at the held code, nominal and 20 seeds (outside CI):
#                 doc/core_currents.csv, the figures layout/sienca_core.py checks every wire against
#   make layout-png  doc/sienca_core.png from the GDS (KLayout's LayoutView, $$PYTHON_EXE)
#   make test     what CI runs: tables, size, unit and extract, then `signoff run` on signoff/sienca_core.toml
#                 and signoff/sienca.toml, whole (both run; either failing fails the target)
CORNER ?= typical
CORE ?= extracted
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
BENCHES := ac stab enable supply off iip3 bias_supply trim model

PYTHON_EXE ?= python3

.PHONY: venv tables size sim trim model crossings board linearity touchstone montecarlo datasheet unit gds \
        layout extract gate-r currents layout-png test clean
venv: $(VENV)/done
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: venv
	python -m sienca.tables

size: tables
	python -m sienca.size

sim: extract
	for b in $(BENCHES); do signoff sim signoff/sienca.toml $$b --corner $(CORNER) --samples 0 || exit 1; done

trim: extract
	python -m sienca.trim $(CORNER) $(if $(filter extracted,$(CORE)),--extracted)

model: extract
	python -m sienca.modelbench $(CORNER) $(if $(filter extracted,$(CORE)),--extracted)

XJOBS ?= 6
crossings: extract
	python -m sienca.crossings --core $(CORE) -j $(XJOBS)

board: extract
	python -m sienca.board --core $(CORE)

linearity: extract
	python -m sienca.linearity --core $(CORE)

touchstone: extract
	python -m sienca.touchstone --core $(CORE)

MC_SAMPLES ?= 100
MC_JOBS ?= 8
montecarlo: extract
	status=0; \
	signoff sim signoff/sienca.toml trim --corner typical --samples $(MC_SAMPLES) -j $(MC_JOBS) \
	  --out build/montecarlo || status=1; \
	python -m sienca.montecarlo build/montecarlo --stamp && \
	python -m sienca.montecarlo build/montecarlo --samples $(MC_SAMPLES) || status=1; \
	exit $$status

datasheet: extract layout-png
	python -m sienca.datasheet

unit: venv
	python -m pytest -q tests

gds: venv
	python layout/sienca_core.py

layout: extract
	signoff run signoff/sienca_core.toml --only drawn

extract: gds
	signoff extract -D merged= signoff/sienca_core.toml sienca_core
	python -m sienca.merge build/extracted/sienca_core.spice build/extracted/sienca_core.fingers.spice
	python -m sienca.gate_path build/extracted/sienca_core.fingers.spice build/extracted/sienca_core.merged.spice
	python layout/sienca_core.py --symmetry build/extracted/sienca_core.spice

# make currents: the drain currents of M1-M8 at fast over 20 mismatch seeds (trim bench, the held code), outside
# CI: doc/core_currents.csv (sienca/currents.py), which layout/sienca_core.py checks every wire against
currents: extract
	status=0; \
	signoff sim signoff/sienca.toml trim --corner fast --samples 20 -j 2 --out build/currents || status=1; \
	python -m sienca.currents build/currents --stamp && \
	python -m sienca.currents build/currents || status=1; \
	exit $$status

gate-r: extract
	python -m sienca.gate_r

layout-png: gds
	$(PYTHON_EXE) layout/plot_core.py

test: tables size unit extract
	status=0; \
	signoff run signoff/sienca_core.toml || status=1; \
	signoff run signoff/sienca.toml || status=1; \
	exit $$status

clean:
	rm -rf build
