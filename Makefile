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

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup bench tester-trim test pytest signoff pending

# SET-UP
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# MAIN BENCH
# CODE is the trim code in binary, as on the trim pins.
bench: setup
	signoff sim signoff/arlumo.toml wake --corner $(CORNER) --at temp=$(TEMP) --at code=$$((2#$(CODE)))

tester-trim: setup
	signoff sim signoff/arlumo.toml tester_trim --corner tt --samples $(SAMPLES) $(if $(SEED),--seed $(SEED)) -j $(JOBS) --out build/tester-trim

# TESTS
test: pytest signoff pending

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	for config in $(RUNS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
