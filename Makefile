PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all lane detector detector-swing test pytest signoff plots clean

all: test

# LANE AT ONE CORNER
lane:
	signoff sim signoff/hutqal.toml lane --corner $(CORNER)

detector:
	signoff sim signoff/hutqal.toml detector --corner $(CORNER)

# DETECTOR AT 18 AND 22 MA OF CLOCK SOURCE, RECORDED IN doc/runs
detector-swing:
	mkdir -p doc/runs
	for current in 18 22; do \
		( echo "Written by make detector-swing: detector bench at tt, clock source $$current mA"; \
		  signoff sim signoff/hutqal.toml detector --corner tt --at cable_db=4,16 --samples 0 -D source_ma=$$current \
			--out build/signoff/swing_$$current ) > doc/runs/detector_swing_$${current}ma.txt & \
	done; wait
	cat doc/runs/detector_swing_*ma.txt

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# PLOTS
plots:
	$(PYTHON) doc/plots/plot_channel.py
	$(PYTHON) doc/plots/plot_eye.py build/signoff/hutqal.sim.lane/spec/lane/tt/prbs

clean:
	rm -rf build spec
