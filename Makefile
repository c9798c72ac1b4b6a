# abwide: build every view that exists so far, then test and sign off.

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
STAGE := scripts/stage
SIGNOFF ?= signoff

SOURCES := $(wildcard abwide/*.py abwide/cells/*.py)

.PHONY: all venv cells views rules test unit signoff clean

all: cells

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

cells: build/.cells

build/.cells: $(SOURCES) | $(VENV)/.installed
	@$(STAGE) views $(PY) -m abwide.build
	touch $@

# copy the rebuilt LEF into lef/, which signoff compares with build/lef
views: cells
	cp build/lef/*.lef lef/

# rewrite abwide/rules.py from the installed kit
rules: | $(VENV)/.installed
	$(PY) -m abwide.rulegen

unit: | $(VENV)/.installed
	@$(STAGE) unit-tests $(PY) -m pytest -q

signoff: cells
	@$(STAGE) signoff $(SIGNOFF) run signoff/abwide.toml

test: unit signoff

clean:
	rm -rf build
