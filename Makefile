CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python

# Benches run python3 from PATH, so the project's environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all env lane detector short model logic flow routed detector-swing clock-cable crossed startup-dip offset-leak offset-decisions sweep datasheet-runs power-split lane-short blanking lint test pytest signoff plots clean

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

short: env layout
	signoff sim signoff/hutqal.toml short --corner $(CORNER)

model: env layout
	signoff sim signoff/hutqal.toml model --corner $(CORNER)

logic: env
	signoff sim signoff/hutqal.toml logic

# STOCK OPENROAD FLOW ON THE LOGIC
# The route is a build product like the slicer pair's GDS. flow/run.py's route step holds the lock
# while it runs, and the flow bench takes the lock before it reads the route.
ROUTED := build/flow/routed
ROUTED_SOURCES := $(wildcard rtl/*.sv) $(wildcard flow/*.tcl) flow/hutqal.sdc flow/run.py

routed: $(ROUTED)/routed.json

$(ROUTED)/routed.json: $(ROUTED_SOURCES)
	mkdir -p $(dir $(ROUTED))
	flock $(ROUTED).lock python3 flow/run.py route --routed $(ROUTED)

flow: env routed
	signoff sim signoff/hutqal.toml flow

# DETECTOR AT 18 AND 22 MA OF CLOCK SOURCE, RECORDED IN doc/runs
detector-swing: env layout
	mkdir -p doc/runs
	for current in 18 22; do \
		( echo "Written by make detector-swing: detector bench at tt, clock source $$current mA"; \
		  signoff sim signoff/hutqal.toml detector --corner tt --at cable_db=4,16 --samples 0 -D source_ma=$$current \
			--out build/signoff/swing_$$current ) > doc/runs/detector_swing_$${current}ma.txt & \
	done; wait
	cat doc/runs/detector_swing_*ma.txt

# CLOCK LANE'S FITTED CABLE AGAINST ITS LADDER, RECORDED IN doc/runs
# The detector bench on each cable at tt, ss and ff, once with each form of the clock cable.
CLOCK_CABLE_SIM := signoff sim signoff/hutqal.toml detector --corner tt,ss,ff --at cable_db=4,10,16 --samples 0 -j 4

clock-cable: env layout
	mkdir -p doc/runs
	( echo "Written by make clock-cable: detector bench with the clock lane's cable as its ladder and as the vector fit that stands for it"; \
	  for form in ladder fit; do \
		echo "== $(CLOCK_CABLE_SIM) -D clock_cable=$$form --out build/signoff/clock_cable_$$form"; \
		$(CLOCK_CABLE_SIM) -D clock_cable=$$form --out build/signoff/clock_cable_$$form 2>&1; \
		echo "exit status $$?"; \
	  done; \
	  echo "== python3 benches/clock_cable.py build/signoff/clock_cable_ladder build/signoff/clock_cable_fit"; \
	  python3 benches/clock_cable.py build/signoff/clock_cable_ladder build/signoff/clock_cable_fit 2>&1; \
	  echo "exit status $$?" ) > doc/runs/clock_cable.txt
	cat doc/runs/clock_cable.txt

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

# POWER-UP WITH A SUPPLY DIP, RECORDED IN doc/runs
# The startup bench with the 30 us supply dip as well, at the skewed process corners and at the
# slow and fast processes with their passives. CI runs it at tt, ss and ff without the dip.
STARTUP_DIP_CORNERS := sf,fs,ss_cold,ff_hot

startup-dip: env layout
	mkdir -p doc/runs
	( echo "Written by make startup-dip: bench startup --dip of $(CROSSED) at $(STARTUP_DIP_CORNERS)"; \
	  echo "== signoff sim $(CROSSED) startup --corner $(STARTUP_DIP_CORNERS) -j 4"; \
	  signoff sim $(CROSSED) startup --corner $(STARTUP_DIP_CORNERS) -j 4 --out build/signoff/startup_dip 2>&1; \
	  echo "exit status $$?"; \
	  for corner in $$(echo $(STARTUP_DIP_CORNERS) | tr , ' '); do \
	    echo "== $$corner: build/signoff/startup_dip/spec/startup/$$corner/startup.txt"; \
	    cat build/signoff/startup_dip/spec/startup/$$corner/startup.txt 2>&1; done ) > doc/runs/startup_dip.txt
	cat doc/runs/startup_dip.txt

# DATA-LEAK RUN OF THE OFFSET BENCH, RECORDED IN doc/runs
OFFSET_LEAK_SIM := signoff sim benches/offset_leak.toml offset_leak --corner tt -j 2 --out build/signoff/offset_leak

offset-leak: env layout
	mkdir -p doc/runs
	( echo "Written by make offset-leak: trim search on PRBS7 against a balanced input, tt, extracted slicer pair"; \
	  echo "== $(OFFSET_LEAK_SIM)"; \
	  $(OFFSET_LEAK_SIM) 2>&1; \
	  echo "exit status $$?" ) > doc/runs/offset_leak.txt
	cat doc/runs/offset_leak.txt

# SHORT AGAINST REFERENCE DECISIONS OF THE OFFSET BENCH, RECORDED IN doc/runs
# The first five samples of offset_trimmed (seeds 1 to 5) with both settings, then the
# comparison of their codes, flips and CPU seconds.
OFFSET_DECISIONS_OUT ?= build/signoff/offset_decisions
OFFSET_DECISIONS_SIM := signoff sim benches/offset_decisions.toml offset offset_reference --corner tt --samples 5 -j 3 --out $(OFFSET_DECISIONS_OUT)

offset-decisions: env layout
	mkdir -p doc/runs
	( echo "Written by make offset-decisions: offset bench with short and reference decisions, first 5 samples at tt, extracted slicer pair"; \
	  echo "== $(OFFSET_DECISIONS_SIM)"; \
	  $(OFFSET_DECISIONS_SIM) 2>&1; \
	  echo "exit status $$?"; \
	  echo "== python3 benches/offset_decisions.py $(OFFSET_DECISIONS_OUT)"; \
	  python3 benches/offset_decisions.py $(OFFSET_DECISIONS_OUT) 2>&1; \
	  echo "exit status $$?" ) > doc/runs/offset_decisions.txt
	cat doc/runs/offset_decisions.txt

# CABLE FROM 4 TO 18 DB AT TT, SS AND FF, RECORDED IN doc/runs
# Every run is recorded with its exit status and the bench's own printout, failures included,
# and the target goes on. Four runs go at once, the longest first, so the records are joined
# from build/sweep once all have ended.
SWEEP_SIM := signoff sim benches/sweep.toml
SWEEP_CORNERS := ss tt ff
SWEEP_LANE_DB := 4 10 16 18
SWEEP_PARTS := build/sweep

sweep: env layout
	rm -rf $(SWEEP_PARTS)
	mkdir -p $(SWEEP_PARTS) doc/runs
	( for corner in $(SWEEP_CORNERS); do \
		echo "$$corner sweep $$corner build/signoff/sweep_$$corner sweep --corner $$corner"; \
	  done; \
	  for cable in $$(echo $(SWEEP_LANE_DB) | tr ' ' '\n' | sort -rn); do \
		echo "lane_$${cable}db lane_cable tt build/signoff/sweep_lane_$${cable}db lane_cable --corner tt -D sweep_cable_db=$$cable"; \
	  done ) | \
	xargs -P 4 -L 1 sh -c 'part=$$0 bench=$$1 corner=$$2 out=$$3; shift 3; \
		{ echo "== $(SWEEP_SIM) $$* --out $$out"; \
		  $(SWEEP_SIM) "$$@" --out $$out 2>&1; \
		  echo "exit status $$?"; \
		  echo "== cat $$out/spec/$$bench/$$corner/command.log"; \
		  cat $$out/spec/$$bench/$$corner/command.log 2>&1; \
		  echo "exit status $$?"; } > $(SWEEP_PARTS)/$$part.txt'
	for corner in $(SWEEP_CORNERS); do \
		( if [ $$corner = tt ]; then \
			echo "Written by make sweep: detector and model on the cable from 4 to 18 dB at tt and the whole lane at $(SWEEP_LANE_DB) dB at tt, extracted slicer pair, run four at a time and joined in this order"; \
		  else \
			echo "Written by make sweep: detector and model on the cable from 4 to 18 dB at $$corner, extracted slicer pair"; \
		  fi; \
		  cat $(SWEEP_PARTS)/$$corner.txt; \
		  if [ $$corner = tt ]; then for cable in $(SWEEP_LANE_DB); do cat $(SWEEP_PARTS)/lane_$${cable}db.txt; done; fi \
		) > doc/runs/sweep_$$corner.txt; \
	done
	$(PYTHON) doc/plots/plot_sweep.py $(foreach corner,$(SWEEP_CORNERS),doc/runs/sweep_$(corner).txt)
	grep -h "^== \|^exit status\|failed\|closed\|no margin" doc/runs/sweep_*.txt

# FIGURES THAT ONLY THE DATASHEET REPORTS, RECORDED IN doc/runs
DATASHEET_SIM := signoff sim benches/datasheet.toml --corner tt,ss,ff -j 2

datasheet-runs: power-split lane-short

power-split: env layout
	mkdir -p doc/runs
	( echo "Written by make power-split: supply split on the 4 and 16 dB cables, extracted slicer pair"; \
	  echo "== $(DATASHEET_SIM) power_long power_short --out build/signoff/datasheet_power"; \
	  $(DATASHEET_SIM) power_long power_short --out build/signoff/datasheet_power 2>&1; \
	  echo "exit status $$?" ) > doc/runs/power_split.txt
	cat doc/runs/power_split.txt

lane-short: env layout
	mkdir -p doc/runs
	( echo "Written by make lane-short: the whole lane on the 4 dB cable, extracted slicer pair"; \
	  echo "== $(DATASHEET_SIM) lane_short --out build/signoff/datasheet_lane_short"; \
	  $(DATASHEET_SIM) lane_short --out build/signoff/datasheet_lane_short 2>&1; \
	  echo "exit status $$?"; \
	  for corner in tt ss ff; do \
		echo "== cat build/signoff/datasheet_lane_short/spec/lane_short/$$corner/command.log"; \
		cat build/signoff/datasheet_lane_short/spec/lane_short/$$corner/command.log 2>&1; \
		echo "exit status $$?"; \
	  done ) > doc/runs/lane_short.txt
	cat doc/runs/lane_short.txt

# LANE THROUGH A BLANKING PERIOD, RECORDED IN doc/runs
BLANKING_SIM := signoff sim benches/datasheet.toml --corner tt,ss -j 4

blanking: env layout
	mkdir -p doc/runs
	( echo "Written by make blanking: the whole lane after control tokens of 6 ones in 10 on the 16 and 4 dB cables, extracted slicer pair"; \
	  echo "== $(BLANKING_SIM) lane_blanking lane_blanking_short --out build/signoff/blanking"; \
	  $(BLANKING_SIM) lane_blanking lane_blanking_short --out build/signoff/blanking 2>&1; \
	  echo "exit status $$?"; \
	  for bench in lane_blanking lane_blanking_short; do for corner in tt ss; do \
		echo "== cat build/signoff/blanking/spec/$$bench/$$corner/command.log"; \
		cat build/signoff/blanking/spec/$$bench/$$corner/command.log 2>&1; \
		echo "exit status $$?"; \
	  done; done ) > doc/runs/blanking.txt
	cat doc/runs/blanking.txt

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
# pytest runs beside the sign-off runs, as neither reads what the other makes.
test:
	$(MAKE) --no-print-directory -j2 pytest signoff

pytest: env
	$(PYTHON) -m pytest -q tests

# The route of the logic starts first, because it is the longest single run, and it holds its
# lock until it ends. Every configuration runs at once beside it, the drawn pair's on two cores,
# and each run's wall and CPU time are kept beside its log for the CPU table.
CORES := $(shell nproc)
DRAWN_CORES := $(if $(filter 1 2 3,$(CORES)),1,$(if $(filter 4 5,$(CORES)),2,3))
SIGNOFF_TIME := /usr/bin/time -f "%e s wall, %U s user, %S s system"

signoff: env layout
	@test -x /usr/bin/time || { echo "GNU time is needed at /usr/bin/time (Debian package time)"; exit 1; }
	@mkdir -p build/signoff $(dir $(ROUTED))
	@exec 9>$(ROUTED).lock; flock 9; \
	( $(SIGNOFF_TIME) -o build/signoff/routed.time python3 flow/run.py route --routed $(ROUTED) \
		> build/signoff/routed.log 2>&1; echo $$? > build/signoff/routed.status ) & \
	exec 9>&-; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cores=$(CORES); [ $$name = dfe_slice ] && cores=$(DRAWN_CORES); \
		( $(SIGNOFF_TIME) -o build/signoff/$$name.time signoff run $$config -j $$cores \
			> build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status ) & \
	done; wait; \
	failed=0; \
	echo "== python3 flow/run.py route --routed $(ROUTED)"; \
	cat build/signoff/routed.log; \
	[ "$$(cat build/signoff/routed.status)" = 0 ] || failed=1; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/signoff/$$name.log; \
		[ "$$(cat build/signoff/$$name.status)" = 0 ] || failed=1; \
	done; \
	echo "== CPU time"; \
	$(PYTHON) benches/cpu_time.py $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))) build/signoff/$(basename $(notdir $(config))).time) \
		--build "route of the logic=build/signoff/routed.time" || failed=1; \
	exit $$failed

# PLOTS
plots: env
	$(PYTHON) doc/plots/plot_channel.py
	$(PYTHON) doc/plots/plot_eye.py build/signoff/hutqal.sim.lane/spec/lane/tt/prbs 16
	$(PYTHON) doc/plots/plot_eye.py build/signoff/datasheet_lane_short/spec/lane_short/ss/prbs 4
	$(PYTHON) doc/plots/plot_training.py build/signoff/hutqal.sim.logic/spec/logic/tt/trace_offsets_1.csv

clean:
	rm -rf build spec
