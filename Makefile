# abwide: build every view that exists so far, then test and sign off.

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
STAGE := scripts/stage
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

SOURCES := $(wildcard abwide/*.py abwide/cells/*.py)
CONFIG := signoff/abwide.toml signoff/abwide.limits.toml
CHARACTERISER := abwide/characterise.py abwide/ngspice.py abwide/stimulus.py abwide/timing.py \
	abwide/logic.py abwide/liberty.py

.PHONY: all venv cells extract liberty verilog views rules test unit signoff clean

all: cells liberty verilog

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

cells: build/.cells

build/.cells: $(SOURCES) | $(VENV)/.installed
	@$(STAGE) views $(PY) -m abwide.build
	touch $@

extract: build/.extracted

build/.extracted: build/.cells $(CONFIG) $(wildcard cells/*.cdl)
	@$(STAGE) extraction $(SIGNOFF) extract signoff/abwide.toml
	touch $@

liberty: build/.liberty

build/.liberty: build/.extracted $(CHARACTERISER) $(CONFIG) | $(VENV)/.installed
	@$(STAGE) liberty $(PY) -m abwide.characterise --jobs $(JOBS)
	touch $@

# specify blocks come from the committed typical Liberty, so that a rebuild compares byte for byte
verilog: build/.verilog

build/.verilog: lib/abwide_typ_1p20V_25C.lib $(wildcard verilog/*.v) abwide/specify.py abwide/liberty.py | $(VENV)/.installed
	@$(STAGE) verilog $(PY) -m abwide.specify
	touch $@

# refresh the committed LEF, Liberty and Verilog from the rebuilt ones; signoff compares them
views: cells liberty
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PY) -m abwide.specify
	cp build/verilog/*.v verilog/

# rewrite abwide/rules.py from the installed kit
rules: | $(VENV)/.installed
	$(PY) -m abwide.rulegen

unit: | $(VENV)/.installed
	@$(STAGE) unit-tests $(PY) -m pytest -q

# the range corners of the domino cells have no Liberty, so they take a configuration of their own
signoff: all
	@$(STAGE) signoff-range $(SIGNOFF) run signoff/abwide_range.toml
	@$(STAGE) signoff $(SIGNOFF) run signoff/abwide.toml

test: unit signoff

clean:
	rm -rf build
