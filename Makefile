# abwide: build every view that exists so far, then test and sign off.

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
STAGE := scripts/stage
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

SOURCES := $(filter-out abwide/platform.py,$(wildcard abwide/*.py abwide/cells/*.py))
CONFIG := signoff/abwide.toml signoff/abwide.limits.toml
CHARACTERISER := abwide/characterise.py abwide/ngspice.py abwide/stimulus.py abwide/timing.py \
	abwide/logic.py abwide/liberty.py

SLICE_VARIANTS := mixed split
PLATFORM := build/platform/abwide

.PHONY: all venv cells extract liberty verilog views rules platform slice test unit signoff clean

all: cells liberty verilog slice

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

# ORFS platform from our LEF, Liberty and GDS and the kit's technology LEF
platform: $(PLATFORM)/.written

$(PLATFORM)/.written: build/.cells lib/abwide_typ_1p20V_25C.lib lib/abwide_slow_1p08V_125C.lib abwide/platform.py \
		$(wildcard flow/platform/*) | $(VENV)/.installed
	$(PY) -m abwide.platform --out $(PLATFORM)
	touch $@

# the slice: Yosys maps the RTL onto our cells, ORFS places and routes it, and
# the routed netlist runs the slice's testbench again with the cell models
slice: $(foreach variant,$(SLICE_VARIANTS),build/slice/$(variant)/.routed)

build/slice/%/onehot_slice.v: rtl/onehot_slice.v flow/slice/synth.tcl flow/slice/map_%.v flow/slice/map_common.v \
		lib/abwide_typ_1p20V_25C.lib
	mkdir -p $(dir $@)
	SLICE_VARIANT=$* SLICE_NETLIST=$@ yosys -q -l build/slice/$*/synth.log -c flow/slice/synth.tcl

build/slice/%/.routed: build/slice/%/onehot_slice.v $(PLATFORM)/.written flow/slice/preserve.tcl flow/slice/report.tcl \
		flow/slice/sta.tcl flow/slice/figures.py \
		flow/slice/config.mk flow/slice/constraint.sdc | $(VENV)/.installed
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name OpenROAD-flow-scripts' flow folder"; exit 1; }
	rm -rf build/slice/$*/results build/slice/$*/objects build/slice/$*/logs build/slice/$*/reports
	@$(STAGE) slice-$* sh -c '$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/slice/config.mk \
		ABWIDE_ROOT=$(CURDIR) SLICE_VARIANT=$* WORK_HOME=$(CURDIR)/build/slice/$* NUM_CORES=$(JOBS) \
		> build/slice/$*/flow.log 2>&1' || { tail -40 build/slice/$*/flow.log; exit 1; }
	for corner in typ_1p20V_25C slow_1p08V_125C; do \
		SLICE_RESULTS=build/slice/$*/results/abwide/onehot_slice/$* SLICE_CORNER=$$corner \
		SLICE_LIBERTY=lib/abwide_$$corner.lib openroad -exit -no_init flow/slice/report.tcl \
		> build/slice/$*/report_$$corner.log 2>&1 || { cat build/slice/$*/report_$$corner.log; exit 1; }; \
		SLICE_RESULTS=build/slice/$*/results/abwide/onehot_slice/$* SLICE_CORNER=$$corner \
		SLICE_LIBERTY=lib/abwide_$$corner.lib sta -no_init -exit flow/slice/sta.tcl \
		> build/slice/$*/sta_$$corner.log 2>&1 || { cat build/slice/$*/sta_$$corner.log; exit 1; }; \
	done
	$(PY) flow/slice/figures.py build/slice/$* $(PLATFORM)/lef/abwide.lef
	iverilog -g2012 -o build/slice/$*/bench.vvp tests/cases/slice/tb_slice.v \
		build/slice/$*/results/abwide/onehot_slice/$*/6_final.v verilog/abwide_*.v
	vvp -n build/slice/$*/bench.vvp > build/slice/$*/bench.log
	grep -E '^(PASS|FAIL)' build/slice/$*/bench.log
	grep -q '^PASS' build/slice/$*/bench.log && ! grep -q FAIL build/slice/$*/bench.log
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
