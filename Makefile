CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python

# Benches run python3 from PATH, so the project's environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all env lane detector model logic detector-swing crossed offset-leak lint test pytest signoff plots clean

all: test

# PYTHON ENVIRONMENT
env: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# LANE AT ONE CORNER
lane: env layout
	signoff sim signoff/hutqal.toml lane --corner $(CORNER)

detector: env layout
	signoff sim signoff/hutqal.toml detector --corner $(CORNER)

model: env layout
	signoff sim signoff/hutqal.toml model --corner $(CORNER)

logic: env
	signoff sim signoff/hutqal.toml logic

# DETECTOR AT 18 AND 22 MA OF CLOCK SOURCE, RECORDED IN doc/runs
detector-swing: env layout
	mkdir -p doc/runs
	for current in 18 22; do \
		( echo "Written by make detector-swing: detector bench at tt, clock source $$current mA"; \
		  signoff sim signoff/hutqal.toml detector --corner tt --at cable_db=4,16 --samples 0 -D source_ma=$$current \
			--out build/signoff/swing_$$current ) > doc/runs/detector_swing_$${current}ma.txt & \
	done; wait
	cat doc/runs/detector_swing_*ma.txt

# BLOCK BENCHES AT THE CROSSED CORNERS, RECORDED IN doc/runs
# Every run is recorded with its exit status, failures included, and the target goes on.
CROSSED := benches/crossed_corners.toml
CROSSED_CORNERS := ss_cold,ff_hot,ss_rc_low,ff_rc_high
CROSSED_SIM := signoff sim $(CROSSED) --corner $(CROSSED_CORNERS) -j 2

crossed: env
	mkdir -p doc/runs
	( echo "Written by make crossed: block benches of $(CROSSED) at $(CROSSED_CORNERS)"; \
	  for run in "ctle_dc thr_dac_dc slicer_tran --out build/signoff/crossed_blocks" \
	             "deser_tran word_halves --out build/signoff/crossed_deser" \
	             "vctrl_amp_dc ck_detect_tran --out build/signoff/crossed_clock" \
	             "detector --at cable_db=4,16 --samples 0 --out build/signoff/crossed_detector"; do \
		echo "== $(CROSSED_SIM) $$run"; \
		$(CROSSED_SIM) $$run 2>&1; \
		echo "exit status $$?"; \
	  done ) > doc/runs/crossed_corners.txt
	cat doc/runs/crossed_corners.txt

# DATA-LEAK RUN OF THE OFFSET BENCH, RECORDED IN doc/runs
OFFSET_LEAK_SIM := signoff sim benches/offset_leak.toml offset_leak --corner tt -j 2 --out build/signoff/offset_leak

offset-leak: env layout
	mkdir -p doc/runs
	( echo "Written by make offset-leak: trim search on PRBS7 against a balanced input, tt, extracted slicer pair"; \
	  echo "== $(OFFSET_LEAK_SIM)"; \
	  $(OFFSET_LEAK_SIM) 2>&1; \
	  echo "exit status $$?" ) > doc/runs/offset_leak.txt
	cat doc/runs/offset_leak.txt

# RTL LINT
RTL_PACKAGE := rtl/hutqal_pkg.sv
RTL := $(RTL_PACKAGE) $(filter-out $(RTL_PACKAGE),$(wildcard rtl/*.sv))

lint:
	verilator --lint-only -Wall --top-module hutqal_logic $(RTL)

# SLICER PAIR LAYOUT
.PHONY: layout layout-plot
LAYOUT_GDS := build/layout/dfe_slice.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/dfe_slice.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dfe_slice.tcl < /dev/null
	test -s $@

# Writes doc/plots/layout_dfe_slice.png
layout-plot: doc/plots/layout_dfe_slice.png

doc/plots/layout_dfe_slice.png: $(LAYOUT_GDS) doc/plots/layout_plot.py
	$(PYTHON_EXE) doc/plots/layout_plot.py

# TESTS
test: pytest signoff

pytest: env
	$(PYTHON) -m pytest -q tests

signoff: env layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# PLOTS
plots: env
	$(PYTHON) doc/plots/plot_channel.py
	$(PYTHON) doc/plots/plot_eye.py build/signoff/hutqal.sim.lane/spec/lane/tt/prbs
	$(PYTHON) doc/plots/plot_training.py build/signoff/hutqal.sim.logic/spec/logic/tt/trace_offsets_1.csv

clean:
	rm -rf build spec
