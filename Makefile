PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := .venv
PYTHON := $(VENV)/bin/python
# signoff's commands call python, so the venv comes first on the path
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include logic/Makefile.inc

.PHONY: all venv gmid sizing sim plots test pytest signoff clean

all: logic gmid sizing

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# GM/ID TABLES AND SIZING
gmid: venv
	$(PYTHON) -m saltune.gmid

sizing: gmid
	$(PYTHON) -m saltune.sizing | tee build/sizing.txt

# MAIN JOB
# The whole filter at typical: trimmed cutoff, gain at 500 kHz against 100 kHz,
# and HD3, with a plot of the sine test.
sim: venv logic
	signoff sim signoff/saltune.toml cutoff --corner tt
	signoff sim signoff/saltune.toml filter_sine --corner tt
	signoff sim signoff/saltune.toml hd3 --corner tt
	$(PYTHON) -m saltune.plots build/signoff doc filter_sine

# Datasheet plots from a whole signoff run
plots: venv
	$(PYTHON) -m saltune.plots build/signoff doc

# TESTS
test: pytest signoff

pytest: venv logic gmid
	$(PYTHON) -m pytest -q

signoff: venv logic
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# LAYOUT
# int2's GDS from its gdstk script, and the plot of it in doc
.PHONY: layout layout-plot
layout: venv
	$(PYTHON) layout/int2.py build/gds/int2.gds

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/int2.gds doc/int2_layout.png

clean:
	rm -rf build
