# zapthermo

CORNER ?= tt
MODE ?= fast
TEMP ?=
SEED ?=

BUILD := build
VENV := $(BUILD)/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PYTHONDONTWRITEBYTECODE := 1
export TMPDIR ?= /tmp

.PHONY: all setup gmid sweep convert trim noise crossings layout sequencer-flow test signoff clean

all: setup gmid cosim

-include rtl/rtl.mk

# Python environment
setup: $(STAMP)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# gm/ID tables
gmid: $(BUILD)/gmid/.done

$(BUILD)/gmid/.done: python/zapthermo/gmid.py python/zapthermo/kit.py | $(STAMP)
	$(PY) -m zapthermo.gmid --out $(BUILD)/gmid
	touch $@

# User commands
sweep: $(STAMP)
	$(PY) -m zapthermo.sweep --corner $(CORNER)

convert: $(STAMP) cosim
	$(PY) -m zapthermo.convert --mode $(MODE) --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

noise: $(STAMP)
	$(PY) -m zapthermo.noise --mode $(MODE) --corner $(CORNER)

crossings: $(STAMP) cosim
	$(PY) -m zapthermo.crossings

sequencer-flow:
	scripts/sequencer_flow.sh

trim: $(STAMP)
	$(PY) -m zapthermo.trim --corner $(CORNER) $(if $(SEED),--seed $(SEED))

layout:
	@echo "make layout: not built yet; the core is still a schematic"
	@exit 1

# Tests and sign-off
test: $(STAMP) gmid cosim rtl-spice
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory signoff

signoff: $(STAMP) gmid cosim rtl-spice
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > $(BUILD)/signoff-run.log 2>&1 || status=$$?; \
	  cat $(BUILD)/signoff-run.log; \
	  tail -n 1 $(BUILD)/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
