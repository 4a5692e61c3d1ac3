# MATRIX-FLIP: `make` builds everything and runs the whole circuit at typical, `make test` is the sign-off

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all build whole sizing test pytest signoff pending clean

all: build whole

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

include $(wildcard mk/*.mk)

build: $(BUILD_TARGETS)

# The run's own exit reports missed rows; make fails only when the run gave no figures.
whole: build
	@echo "Whole circuit at 110 kHz, typical corner: a probe flip, three cycles and a meter cycle (about 20 min of CPU)"
	@signoff sim signoff/matrix_flip.toml fcr_110k --corner typ --out build/whole -j 1 || true
	@grep -qs "^pout_uw = " build/whole/spec/fcr_110k/typ/command.log || \
	  { echo "make: the whole-circuit run gave no figures, see build/whole/spec/fcr_110k/typ"; exit 1; }
	@echo "Rows still open are listed in signoff/pending; make test runs the sign-off."

sizing:
	python3 sizing/sweep.py --out sizing/tables

pytest: $(PYTHON) build
	cd tests && ../$(PYTHON) -m pytest -q

# The configurations run side by side, each with its output kept together, and every one runs even
# when another fails.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFF_RUNS)

signoff: build
	@$(MAKE) --no-print-directory --output-sync=target -k -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
