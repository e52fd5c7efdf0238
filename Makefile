SHELL := bash
.SHELLFLAGS := -euo pipefail -c

PYTHON ?= python3
CORNER ?= typ_1p20V_27C
JOBS ?= 2
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
BUILD := build

.PHONY: all setup rtl generated layout test pytest signoff pattern crossings clean

all: rtl generated layout

# PYTHON PACKAGES
# Installed by name from the registry; the posts and tests read raw files with
# spicelib, and the column is drawn with gdstk.
PACKAGES := numpy spicelib==1.6.4 pytest gdstk

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# CONTROLLER COSIMULATION IMAGE
# -l loads the kit's Verilog as a library, so that only sg13g2_lgcp_1 is
# elaborated. Its specify blocks print 68 "sorry: ifnone" lines, which are harmless.
rtl: $(BUILD)/rtl/tk_ctrl.vvp

$(BUILD)/rtl/tk_ctrl.vvp: rtl/tk_ctrl.sv rtl/tk_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s tk_ctrl_cosim rtl/tk_ctrl_cosim.sv rtl/tk_ctrl.sv \
	  -l $(KIT_VERILOG)/sg13g2_udp.v -l $(KIT_VERILOG)/sg13g2_stdcell.v 2> $(@D)/iverilog.log
	! grep -v "sorry: ifnone with an edge-sensitive path" $(@D)/iverilog.log

# GENERATED SOURCES
# Rebuilt under build/generated; signoff's rebuilt check compares them with the committed copies.
generated:
	$(PYTHON) cells/levels.py $(BUILD)/generated/cells
	$(PYTHON) benches/decks.py $(BUILD)/generated/benches
	$(PYTHON) sizing/sweep.py --run-dir $(BUILD)/sizing --tables $(BUILD)/generated/sizing --jobs 2

# COLUMN LAYOUT
layout: $(BUILD)/gds/tk_column.gds

$(BUILD)/gds/tk_column.gds: layout/tk_column.py
	$(PYTHON) layout/tk_column.py $@

# MAIN JOB
# The whole macro's checkerboard and inverse at one corner; prints its errors.
pattern: setup rtl layout
	signoff sim signoff/tomkeep.toml macro_pattern --corner $(CORNER)

# CROSSINGS
# Outside CI: each block's shortest bench at the crossings of the ranges.
crossings: setup rtl layout
	$(PYTHON) benches/crossings.py --jobs $(JOBS)

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config; \
	done

test: pytest signoff

clean:
	rm -rf $(BUILD)

# MODEL SWEEP
# Outside CI: the real-number model's committed code and access against rows and
# temperature, from model_check's block simulations, into model/sweep.csv and
# doc/img/model_code.png. The picture needs matplotlib, which only this target uses.
.PHONY: model-sweep
model-sweep: setup layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) model/sweep.py --jobs $(JOBS)

# PIN SETUP
# Outside CI: each input group's smallest passing setup to the falling edge,
# by bisection over a fixed number of pin_timing probes: D at every corner, A,
# WE and CE at slow and fast. The datasheet records the figures; pin_timing's
# SETUP_NS holds the datasheet's.
.PHONY: pin-setup
pin-setup: setup rtl layout
	TOMKEEP_PIN_BISECT=8 TOMKEEP_PIN_JOBS=$(JOBS) \
	  signoff sim signoff/tomkeep.toml pin_timing \
	  --corner typ_1p20V_27C,slow_1p00V_m20C,fast_1p32V_85C,sf_1p00V_m20C,fs_1p00V_85C
