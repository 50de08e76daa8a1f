PYTHON ?= python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)
export MPLCONFIGDIR := $(abspath build)/matplotlib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
CORE := varactor swap_quad driver

.PHONY: all netlist layout pictures shifter test pytest signoff selftest-ss-hot crossings tables touchstone plots production-cases tone-sweep clean

all: shifter

$(BIN)/python: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir -q -e . pytest
	touch $@

build/ctrl/foyvane_ctrl.spice: rtl/foyvane_ctrl.sv scripts/synth_ctrl.sh
	scripts/synth_ctrl.sh

netlist: build/ctrl/foyvane_ctrl.spice

# magic's netlists, then parallel fingers merged into the netlists that are signed off
layout: $(BIN)/python
	$(BIN)/python scripts/draw_core.py
	for cell in $(CORE); do \
		signoff extract signoff/$$cell.toml $$cell -D $${cell}_netlist= --to build/magic || exit 1; \
	done
	mkdir -p build/merged
	for cell in $(CORE); do \
		$(BIN)/python scripts/merge_fingers.py build/magic/$$cell.spice build/merged/$$cell.spice \
			--wiring build/gds/$$cell.wiring.json || exit 1; \
	done

# pictures of the drawn cells for the layout notes
pictures: layout
	for cell in $(CORE); do \
		klayout -zz -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png -r scripts/layout_png.py || exit 1; \
	done

shifter: $(BIN)/python netlist layout
	signoff sim signoff/foyvane.toml sparams --corner tt -j $(JOBS)
	cat build/signoff/foyvane.sim.sparams/spec/sparams/tt/states.md

test: pytest signoff

pytest: $(BIN)/python
	$(BIN)/python -m pytest -q

signoff: $(BIN)/python netlist layout
	@for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# six mismatch samples at the corner with the least margin, recorded outside ci
selftest-ss-hot: $(BIN)/python netlist layout
	signoff sim signoff/foyvane.toml selftest --corner ss_hot --samples 6 -j $(JOBS) --out build/signoff/selftest-ss-hot

# block benches at the crossings of the ranges, and the shifter's mean loss at the crossings
# of slow transistors and fast passives, recorded outside ci
crossings: $(BIN)/python netlist layout
	signoff sim benches/crossings.toml varactor section swap_quad sparams drivers gilbert testbias -j $(JOBS) --out build/signoff/crossings

# gm/id, npn13G2 and driver tables at tt, ss_hot and ff_cold, recorded outside ci
tables: $(BIN)/python
	$(BIN)/python scripts/tables.py

# one touchstone file a state and corner from 1 to 110 ghz, for system simulators. signoff sim exits with an
# error for the rows on the pending list, and the script stops on any run that is missing
touchstone: $(BIN)/python netlist layout
	-signoff sim signoff/foyvane.toml sparams -j $(JOBS) --at fstart=1e9 --at fstop=110e9 --at points=219 \
		--out build/signoff/touchstone
	$(BIN)/python scripts/datasheet.py touchstone build/signoff/touchstone/spec

# code_step with the tone at every 30 degrees against the code edges, at ff_cold and ff_hot,
# recorded outside ci. each run is one core, so JOBS sets how many run at once
tone-sweep: $(BIN)/python netlist layout
	$(BIN)/python scripts/tone_sweep.py -j $(JOBS)

# the datasheet's plots, from the last signoff run of make test
plots: $(BIN)/python
	$(BIN)/python scripts/datasheet.py plots build/signoff/foyvane/spec

# production-test cases from scratch: the selftest and sparams benches on healthy parts of every
# process at 27 c with six mismatch samples, the sparams bench at both ends of the temperature
# range, every fault, and the cases, drift and truth tables made from those runs. each job keeps
# its runs in build/signoff/production/JOB
production-cases: $(BIN)/python netlist layout
	$(BIN)/python scripts/production_cases.py -j $(JOBS)

clean:
	rm -rf build
