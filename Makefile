# Edpal library and test macro

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/edpal.toml
STAGE := scripts/stage

export OMP_NUM_THREADS := 1

.PHONY: all setup tools gds lef extract views test pytest signoff clean

all: gds lef extract

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

tools:
	@for tool in magic netgen klayout ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

gds: setup
	$(STAGE) gds $(PY) -m edpal.build gds

lef: gds
	$(STAGE) lef $(PY) -m edpal.build lef

extract: gds tools
	$(STAGE) extract signoff extract $(CONFIG)

views: lef
	$(PY) -m edpal.build views

pytest: setup
	$(STAGE) pytest $(PY) -m pytest -q

signoff: all tools
	$(STAGE) signoff signoff run $(CONFIG)

test: pytest
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
