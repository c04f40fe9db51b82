# Edpal library and test macro

PYTHON ?= python3.11
VENV := .venv
PY := env PYTHONPATH=$(CURDIR) $(VENV)/bin/python
CONFIG := signoff/edpal.toml
STAGE := scripts/stage

export OMP_NUM_THREADS := 1

KIT_CONFIG := signoff/kit.toml

# licon.9, npc.4, n/psd.7, n/psd.10a, n/psd.10b and n/psd.11 are coded in neither deck that signoff runs, so the
# project checks them itself, the area rules on rows of abutted cells. The kit's sky130A.lydrc codes npc.4, n/psdm.7
# and the implant areas in a front-end section that is off by default, so kit-feol runs it with that section on,
# on each cell alone and on the same rows, as a second source.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CELL_NAMES := $(patsubst cells/%/cell.yaml,%,$(wildcard cells/*/cell.yaml))
TAP_CELLS := $(patsubst cells/%/cell.yaml,%,$(shell grep -l '^class: welltap' cells/*/cell.yaml))
FEOL_RULES = $(or $(KLAYOUT_PYTHON),$(error set PYTHON_EXE to a Python with the klayout module)) scripts/feol_rules.py \
  --pending signoff/pending $(addprefix --no-poly ,$(TAP_CELLS)) --rows $(addprefix --tap ,$(TAP_CELLS)) \
  $(CELL_NAMES:%=build/gds/%.gds)
KIT_FEOL = $(PY) scripts/kit_feol.py --pending signoff/pending --rows $(addprefix --tap ,$(TAP_CELLS)) \
  $(CELL_NAMES:%=build/gds/%.gds)

.PHONY: all setup tools gds lef extract driver lib verilog fine-step chains-sta chains-steps margin receiver ratio speed sizing copy-views views test pytest pytest-build feol-rules signoff route-sample clean

all: gds lef extract lib verilog

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

tools:
	@for tool in magic netgen klayout ngspice yosys iverilog openroad sta signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

gds: setup
	$(STAGE) gds $(PY) -m edpal.build gds

lef: gds
	$(STAGE) lef $(PY) -m edpal.build lef

extract: gds tools
	$(STAGE) extract signoff extract $(CONFIG)
	$(STAGE) kit-extract signoff extract $(KIT_CONFIG)

driver: extract
	$(PY) -m edpal.char.driver

lib: extract
	$(STAGE) lib $(PY) -m edpal.char.run

verilog: lib
	$(STAGE) verilog $(PY) -m edpal.views.verilog

fine-step: lib
	$(STAGE) fine-step $(PY) -m edpal.char.finestep

# WRITE=1 writes the derived pass-output limits to tech/load_limits.yaml; make lib then writes them into Liberty
CHAINS = $(PY) -m edpal.char.chains $(if $(WRITE),--write-limits)

chains-sta: lib
	$(STAGE) chains-sta $(CHAINS)

chains-steps: chains-sta
	$(STAGE) ramp-lib $(PY) -m edpal.char.run --waveform tech/ramp_waveform.yaml --out build/ramp/lib
	$(STAGE) chains-steps $(PY) -m edpal.study.modelling

margin: extract
	$(STAGE) margin $(PY) -m edpal.study.margin --out build/margin/margins.yaml
	$(STAGE) margin-extracted $(PY) -m edpal.study.margin --netlist build/extracted/edpal_rinv_1.spice \
	  --out build/margin/extracted.yaml

receiver: setup
	$(STAGE) receiver $(PY) -m edpal.study.receiver --out build/receiver/receiver.yaml --check-drawn

ratio: extract
	$(STAGE) ratio $(PY) -m edpal.study.ratio --out build/ratio/ratio.yaml
	$(STAGE) ratio-extracted $(PY) -m edpal.study.ratio --netlist build/extracted/edpal_npmux2_1.spice \
	  --out build/ratio/extracted.yaml

speed: extract
	$(STAGE) speed $(PY) -m edpal.study.speed --out build/speed/speed.yaml

sizing: extract
	$(STAGE) sizing $(PY) -m edpal.study.sizing --out build/sizing/sizing.yaml \
	  --confirm build/extracted/edpal_npmux2_1.spice --confirmed-out build/sizing/extracted.yaml

# Copy the views first: the ratio and sizing decks load Y with the committed max_capacitance.
copy-views: lef verilog
	$(PY) -m edpal.build views

views: copy-views margin receiver ratio sizing speed chains-steps
	$(PY) -m edpal.views.report

pytest: setup
	$(STAGE) pytest $(PY) -m pytest -q -m "not build"

pytest-build: all
	$(STAGE) pytest-build $(PY) -m pytest -q -m build

feol-rules: gds
	$(STAGE) feol-rules $(FEOL_RULES)
	$(STAGE) kit-feol $(KIT_FEOL)

signoff: all tools
	$(STAGE) signoff signoff run $(CONFIG)

test: pytest
	$(MAKE) --no-print-directory all
	$(STAGE) fine-step $(PY) -m edpal.char.finestep
	$(STAGE) chains-sta $(CHAINS)
	$(STAGE) pytest-build $(PY) -m pytest -q -m build
	$(STAGE) feol-rules $(FEOL_RULES)
	$(STAGE) kit-feol $(KIT_FEOL)
	$(STAGE) signoff signoff run $(CONFIG)

route-sample: setup
	$(STAGE) route-sample $(PY) scripts/route_sample.py $(if $(ROUTE_LEF),--lef '$(ROUTE_LEF)')

clean:
	rm -rf build
