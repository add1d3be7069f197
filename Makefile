PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all lane detector test pytest signoff plots sweep clean

all: test

# LANE AT ONE CORNER
lane:
	signoff sim signoff/hutqal.toml lane --corner $(CORNER)

detector:
	signoff sim signoff/hutqal.toml detector --corner $(CORNER)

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

clean:
	rm -rf build spec
