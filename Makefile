PYTHON ?= python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)
export MPLCONFIGDIR := $(abspath build)/matplotlib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all netlist layout shifter test pytest signoff clean

all: shifter

$(BIN)/python: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir -q -e . pytest
	touch $@

build/ctrl/foyvane_ctrl.spice: rtl/foyvane_ctrl.sv scripts/synth_ctrl.sh
	scripts/synth_ctrl.sh

netlist: build/ctrl/foyvane_ctrl.spice

layout: $(BIN)/python
	$(BIN)/python scripts/draw_core.py

shifter: $(BIN)/python netlist
	signoff sim signoff/foyvane.toml sparams --corner tt -j $(JOBS)
	cat build/signoff/foyvane.sim.sparams/spec/sparams/tt/states.md

test: pytest signoff

pytest: $(BIN)/python
	$(BIN)/python -m pytest -q

signoff: $(BIN)/python netlist
	@for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf build
