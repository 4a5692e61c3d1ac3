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
	@echo "Whole circuit at 110 kHz, typical corner: a probe flip, three cycles and a meter cycle (about 25 min of CPU)"
	@signoff sim signoff/matrix_flip.toml fcr_110k --corner typ --out build/whole -j 1 || true
	@grep -qs "^pout_uw = " build/whole/spec/fcr_110k/typ/command.log || \
	  { echo "make: the whole-circuit run gave no figures, see build/whole/spec/fcr_110k/typ"; exit 1; }
	@echo "Rows still open are listed in signoff/pending; make test runs the sign-off."

sizing:
	python3 sizing/sweep.py --out sizing/tables

pytest: $(PYTHON) build
	cd tests && ../$(PYTHON) -m pytest -q

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
