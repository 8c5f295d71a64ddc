# The kit is found only through PDK_ROOT, never through a default folder.
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
export PDK_ROOT
VENV := .venv
PYTHON := $(VENV)/bin/python
# signoff's commands call python, so the venv comes first on the path
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include logic/Makefile.inc

.PHONY: all venv gmid sizing sim plots levels crossings test pytest signoff clean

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
# The whole filter at tt, 27 C and 1.8 V: the trimmed cutoff, the gain at
# 500 kHz against 100 kHz and HD3, side by side, and the sine test's plot
# in build/plots. The cutoff row's other supplies, temperatures and
# mismatch samples are left to make test.
SIM_OUT := build/sim/saltune
sim: venv logic layout
	signoff sim signoff/saltune.toml cutoff filter_sine hd3 --corner tt --at temp=27 --at vdd=1.8 --samples 0 \
	  -j 3 --out $(SIM_OUT)
	$(PYTHON) -m saltune.plots build/sim build/plots filter_sine

# Datasheet plots in doc/ from a whole signoff run
plots: venv
	$(PYTHON) -m saltune.plots build/signoff doc

# LEVEL TABLE
# Ramp-slope cutoffs against the level at the three locked corners, outside
# CI, and the code-to-level table derived from them. LEVELS_WRITE=1 writes
# the table into the RTL.
LEVELS_OUT := build/records/levels
levels: venv logic
	signoff sim benches/records.toml level_cutoffs --corner tt,ss_cold,ff_hot -j 2 --out $(LEVELS_OUT)
	$(PYTHON) -m saltune.levels $(LEVELS_OUT)/spec/level_cutoffs $(if $(LEVELS_WRITE),--write rtl/duty_gen.sv)

# CROSSINGS
# Each block's shortest bench and the code range at the crossings of the
# ranges, outside CI, recorded in doc/crossings.md. A bench that fails or
# misses a row there is printed and the next one still runs.
CROSSINGS := ss_cold,ff_hot_lowv,ss_passives_low,ff_passives_high
CROSSING_BENCHES := sw2r sw2r_ratio loop startup restart code_range
CROSSINGS_OUT := build/records/crossings
crossings: venv logic
	@mkdir -p $(CROSSINGS_OUT)
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2 --out $(CROSSINGS_OUT)/$$bench \
	    > $(CROSSINGS_OUT)/$$bench.txt 2>&1; \
	  echo "$$bench: exit $$?"; tail -n 6 $(CROSSINGS_OUT)/$$bench.txt; \
	done

# TESTS
test: pytest signoff

pytest: venv logic gmid
	$(PYTHON) -m pytest -q

signoff: venv logic layout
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

# DATASHEET RECORDS
# Output offset over 30 mismatch samples at tt, int2 extracted, outside CI,
# recorded in doc/offset.md.
OFFSET_OUT := build/records/offset
offset: venv logic layout
	signoff sim benches/sheet.toml filter_step --corner tt -j 2 --out $(OFFSET_OUT)
	$(PYTHON) -m saltune.sheetplots offset $(OFFSET_OUT)/spec/filter_step --samples 30

# Step response of the nominal tt run of make offset, for doc/filter_step.png.
# STEP_RUN names that run in the plot's title.
STEP_RECORD := $(OFFSET_OUT)/spec/filter_step/tt/filter.txt
STEP_RUN ?= make offset at commit 854287d, run without mismatch
step-plot: venv
	$(PYTHON) -m saltune.sheetplots step $(STEP_RECORD) doc/filter_step.png \
	  --caption "0.2 V step at mid code, tt, int2 extracted ($(STEP_RUN))"

# Supply power of each block at tt, outside CI, recorded in doc/power.md
POWER_OUT := build/records/power_blocks
power-blocks: venv logic layout
	signoff sim benches/sheet.toml power_blocks --corner tt --out $(POWER_OUT)

# Area estimate of each block and of the macro, recorded in doc/area.md
area: venv logic layout
	$(PYTHON) -m saltune.area

.PHONY: offset step-plot power-blocks area

# MODEL RECORDS
# The model at each corner's parameters (frequency response at codes 0, 8
# and 15, and at tt the clock sidebands, a code change and the clock's duty
# cycle), the transistor points at tt beside it, and the plot of both;
# recorded in doc/model.md.
MODEL_OUT := build/records/model
MODEL_POINTS := build/records/model_points
model-records: venv logic layout
	signoff sim benches/model_records.toml model_records --corner tt,ss_cold,ff_hot -j 3 --out $(MODEL_OUT)
	@for code in 0 8 15; do \
	  signoff sim benches/model_records.toml filter_sine_code$$code --corner tt --out $(MODEL_POINTS)/code$$code & \
	done; wait
	$(MAKE) response-plot

RESPONSE_RUN ?= make model-records
response-plot: venv
	$(PYTHON) -m saltune.sheetplots response $(MODEL_OUT)/spec/model_records doc/frequency_response.png \
	  --points $(wildcard $(MODEL_POINTS)/code*/spec/filter_sine_code*/tt/command.log) \
	  --caption "Model at each corner's parameters (lines) and transistors at tt (points), int2 extracted; $(RESPONSE_RUN)"

.PHONY: model-records response-plot

# BENCH PROFILE
# One run of every simulated bench of CI at tt, 27 C and 1.8 V, side by
# side, and the table of their CPU, time points per switching period and
# matrix load share (benches/README.md). signoff sim exits non-zero on a
# missed row (alias is open), so make goes on; a bench that did not run
# leaves no log, and the table then fails.
PROFILE_OUT ?= build/records/profile
PROFILE_BENCHES := alias code_range cutoff model noise filter_sine hd3 startup restart filter_step power loop sw2r
profile: venv logic layout
	-signoff sim signoff/saltune.toml $(PROFILE_BENCHES) --corner tt --at temp=27 --at vdd=1.8 --samples 0 \
	  -j 8 --out $(PROFILE_OUT)/saltune
	-signoff sim signoff/int2.toml int2_loop --corner tt --out $(PROFILE_OUT)/int2
	$(PYTHON) -m saltune.profile $(PROFILE_OUT)/saltune/spec $(PROFILE_BENCHES) --point tt
	$(PYTHON) -m saltune.profile $(PROFILE_OUT)/int2/spec int2_loop --point tt | tail -n 1

.PHONY: profile
