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

whole: build
	signoff sim signoff/matrix_flip.toml fcr_110k --corner typ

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
