CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python

# Benches run python3 from PATH, so the project's environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all env lane detector detector-swing lint test pytest signoff plots clean

all: test

# PYTHON ENVIRONMENT
env: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# LANE AT ONE CORNER
lane: env
	signoff sim signoff/hutqal.toml lane --corner $(CORNER)

detector: env
	signoff sim signoff/hutqal.toml detector --corner $(CORNER)

# DETECTOR AT 18 AND 22 MA OF CLOCK SOURCE, RECORDED IN doc/runs
detector-swing: env
	mkdir -p doc/runs
	for current in 18 22; do \
		( echo "Written by make detector-swing: detector bench at tt, clock source $$current mA"; \
		  signoff sim signoff/hutqal.toml detector --corner tt --at cable_db=4,16 --samples 0 -D source_ma=$$current \
			--out build/signoff/swing_$$current ) > doc/runs/detector_swing_$${current}ma.txt & \
	done; wait
	cat doc/runs/detector_swing_*ma.txt

# RTL LINT
RTL_PACKAGE := rtl/hutqal_pkg.sv
RTL := $(RTL_PACKAGE) $(filter-out $(RTL_PACKAGE),$(wildcard rtl/*.sv))

lint:
	verilator --lint-only -Wall --top-module hutqal_logic $(RTL)

# TESTS
test: pytest signoff

pytest: env
	$(PYTHON) -m pytest -q tests

signoff: env
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# PLOTS
plots: env
	$(PYTHON) doc/plots/plot_channel.py
	$(PYTHON) doc/plots/plot_eye.py build/signoff/hutqal.sim.lane/spec/lane/tt/prbs

clean:
	rm -rf build spec
