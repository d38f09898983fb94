# zapthermo

CORNER ?= tt
MODE ?= fast
AVERAGE ?= 1
TEMP ?=
SEED ?=
CORE ?=
VALUES ?=
RUN ?= build/signoff/zapthermo

BUILD := build
VENV := $(BUILD)/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
PLOTS_STAMP := $(VENV)/.plots
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PYTHONDONTWRITEBYTECODE := 1
export TMPDIR ?= /tmp

.PHONY: all setup gmid sweep convert trim trim-record noise current crossings gds layout layout-png sequencer-flow datasheet plots test signoff clean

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
	$(PY) -m zapthermo.convert --mode $(MODE) --average $(AVERAGE) --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

noise: $(STAMP)
	$(PY) -m zapthermo.noise --mode $(MODE) --corner $(CORNER)

crossings: $(STAMP) cosim
	$(PY) -m zapthermo.crossings

sequencer-flow:
	scripts/sequencer_flow.sh

# make trim runs every corner unless CORNER is given.
TRIM_CORNERS = $(if $(filter command line,$(origin CORNER)),$(CORNER),tt ss ff)

trim: $(STAMP)
	$(PY) -m zapthermo.trim $(foreach corner,$(TRIM_CORNERS),--corner $(corner)) $(if $(SEED),--seed $(SEED))

# Not run in CI: thirty-three sweeps and three sets of fine-mode block runs, about 20 minutes on one core.
trim-record: $(STAMP)
	$(PY) -m zapthermo.trim record $(foreach corner,$(TRIM_CORNERS),--corner $(corner)) --record doc/trim_record.txt

current: $(STAMP)
	$(PY) -m zapthermo.current --corner $(CORNER) $(if $(CORE),--core $(CORE))

# Datasheet tables and plots from the sign-off runs in build/signoff
datasheet: $(STAMP)
	$(PY) -m zapthermo.datasheet $(VALUES)

$(PLOTS_STAMP): pyproject.toml | $(STAMP)
	$(VENV)/bin/pip install --quiet -e ".[test,plots]"
	touch $@

plots: $(PLOTS_STAMP)
	$(PY) -m zapthermo.plots --run $(RUN)

# Layouts of the analog blocks, one gdstk script each, sharing python/zapthermo/layout_parts.py
BLOCKS := core ramp mux comparator
GDS := $(BLOCKS:%=$(BUILD)/gds/zapthermo_%.gds)
PYTHON_EXE ?= python3
# The scripts run from this checkout's python folder, ahead of the venv's editable install, so that a patched
# copy of the project draws from its own scripts.
DRAW := PYTHONPATH=python $(PY) -m zapthermo.layout_

gds: $(STAMP)
	for block in $(BLOCKS); do $(DRAW)$$block --out $(BUILD)/gds/zapthermo_$$block.gds || exit 1; done

$(BUILD)/gds/zapthermo_%.gds: python/zapthermo/layout_%.py python/zapthermo/layout_parts.py circuit/zapthermo_%.spice | $(STAMP)
	$(DRAW)$* --out $@

# Draws, checks (DRC and LVS in each block's own configuration) and extracts every block.
layout: gds
	for block in $(BLOCKS); do \
	  signoff run signoff/zapthermo_$$block.toml --only drc,lvs && \
	  signoff extract signoff/zapthermo_$$block.toml zapthermo_$$block || exit 1; \
	done

# The pictures need the Python that has the klayout module.
layout-png: $(GDS)
	for block in $(BLOCKS); do \
	  $(PYTHON_EXE) scripts/layout_png.py $(BUILD)/gds/zapthermo_$$block.gds doc/zapthermo_$${block}_layout.png || exit 1; \
	done

# Tests and sign-off
test: $(STAMP) gmid cosim rtl-spice $(GDS)
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory signoff

signoff: $(STAMP) gmid cosim rtl-spice $(GDS)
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
