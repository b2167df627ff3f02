SHELL := /bin/bash
CORNER ?= tt
TEMP ?= 27
CODE ?= 1000
SAMPLES ?= 1
SEED ?=
JOBS ?= 2
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUT := build/layout/arlumo_core.gds

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup bench pex-bench tester-trim layout test pytest signoff pending

# SET-UP
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# MAIN BENCH
# CODE is the trim code in binary, as on the trim pins.
bench: setup layout
	signoff sim signoff/arlumo.toml wake --corner $(CORNER) --at temp=$(TEMP) --at code=$$((2#$(CODE)))

# LAYOUT
# The script writes the core's GDS and the small picture of it in doc/.
layout: $(LAYOUT)

$(LAYOUT): layout/*.py
	$(KLAYOUT_PYTHON) layout/arlumo_core.py $@ doc/arlumo_core.png

pex-bench: setup layout
	signoff sim signoff/arlumo.toml wake --corner $(CORNER) --at temp=$(TEMP) --at code=$$((2#$(CODE)))

tester-trim: setup layout
	signoff sim signoff/arlumo.toml tester_trim --corner tt --samples $(SAMPLES) $(if $(SEED),--seed $(SEED)) -j $(JOBS) --out build/tester-trim

# TESTS
test: pytest signoff pending

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	for config in $(RUNS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
