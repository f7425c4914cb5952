# ----------------------------------------------------------------------
# Makefile   build, test and convert for dacite-ratio
# ----------------------------------------------------------------------

PYTHON3 ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/dacite.toml
CX      ?= 20f

BUILD      := build
VENV       := $(BUILD)/venv
PYTHON     := $(VENV)/bin/python
COSIM      := $(BUILD)/cosim/dacite_cosim.so
COSIM_PF   := $(BUILD)/cosim_pf/dacite_cosim_pf.so
CORE       := $(BUILD)/gds/dac_core.gds
RTL        := rtl/dacite_ctrl.sv
WRAPPER    := rtl/dacite_cosim.v
WRAPPER_PF := rtl/dacite_cosim_pf.v
CTRL_TB    := $(BUILD)/ctrl_tb/dacite_ctrl_tb

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all venv cosim layout picture test test-ctrl test-python lint logic convert convert-pf \
        crossings mismatch count-sweep packet-2f packet-2f-d8 plots flow flow-picture clean

all: venv cosim layout

# ----------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------
# The tests and the benches' post scripts run from a virtual environment
# under build/, which leaves HOME untouched. Post scripts call python3, so
# the environment's bin folder leads PATH for every recipe.

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------
# Controller in ngspice
# ----------------------------------------------------------------------
# vlnggen builds in the current folder and names the library after the
# first .v file, so each wrapper builds in a folder of its own. The
# picofarad wrapper ties pf high and stretch to M = 8.

cosim: $(COSIM) $(COSIM_PF)

define vlnggen
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(CURDIR)/$< $(CURDIR)/$(RTL) > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; exit 1; }
	test -f $@
endef

$(COSIM): $(WRAPPER) $(RTL)
	$(vlnggen)

$(COSIM_PF): $(WRAPPER_PF) $(RTL)
	$(vlnggen)

# ----------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------

layout: $(CORE)

picture: $(CORE)
	$(PYTHON) layout/picture.py

$(CORE): layout/core.py layout/ota.py layout/devices.py $(VENV)/installed
	$(PYTHON) layout/core.py

# ----------------------------------------------------------------------
# Controller through the OpenROAD flow
# ----------------------------------------------------------------------
# The bench runs in build/flow here, and in its own run folder under
# signoff, which sets SIGNOFF_DIR.

FLOW_GDS := $(BUILD)/flow/results/sky130hd/dacite_ctrl/base/6_final.gds

flow:
	env -u SIGNOFF_DIR $(PYTHON3) -m dacite.flow

flow-picture: venv $(FLOW_GDS)
	$(PYTHON) layout/flow_picture.py

$(FLOW_GDS): $(RTL) flow/config.mk flow/dacite_ctrl.sdc dacite/flow.py
	env -u SIGNOFF_DIR $(PYTHON3) -m dacite.flow

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test: venv lint test-ctrl test-python

lint:
	verilator --lint-only -Wall $(RTL)

test-ctrl: $(CTRL_TB)
	$(CTRL_TB)

$(CTRL_TB): $(RTL) rtl/tb/dacite_ctrl_tb.sv
	rm -rf $(BUILD)/ctrl_tb
	mkdir -p $(BUILD)
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style \
	  --top-module dacite_ctrl_tb -Mdir $(BUILD)/ctrl_tb -o dacite_ctrl_tb \
	  $(RTL) rtl/tb/dacite_ctrl_tb.sv > $(BUILD)/ctrl_tb.log 2>&1 \
	  || { tail -30 $(BUILD)/ctrl_tb.log; exit 1; }

test-python: venv
	$(PYTHON) -m pytest -q tests

# The Verilator bench around the model and the Icarus reset test, as the
# logic bench of sign-off runs them; the binaries go to build/logic.
logic: venv
	$(PYTHON) -m dacite.logic

# ----------------------------------------------------------------------
# One conversion at the typical corner
# ----------------------------------------------------------------------

convert: venv $(COSIM)
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --at cx=$(CX)

# 7.2 pF in the picofarad mode, M = 8
convert-pf: venv $(COSIM_PF)
	$(SIGNOFF) sim $(CONFIG) convert_pf --corner tt

# ----------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------
# Each keeps its printout under build/studies/; the results, failures too,
# are recorded in doc/design_notes.md.

STUDIES   := $(BUILD)/studies
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_passives_low,ff_passives_high
SHORT     := startup ota loop compnoise settle wake
SWEEP_CX  := 19.8f,19.9f,20f,20.1f,20.2f

crossings: venv $(COSIM)
	mkdir -p $(STUDIES)
	{ status=0; \
	  for bench in $(SHORT); do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) || status=1; \
	  done; exit $$status; } 2>&1 | tee $(STUDIES)/crossings.log

mismatch: venv $(COSIM)
	mkdir -p $(STUDIES)
	{ status=0; \
	  $(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 30 --seed 1 || status=1; \
	  $(SIGNOFF) sim $(CONFIG) packet --corner tt --samples 10 --seed 1 || status=1; \
	  $(SIGNOFF) sim $(CONFIG) convert --corner tt --samples 10 --seed 1 || status=1; \
	  exit $$status; } 2>&1 | tee $(STUDIES)/mismatch.log

count-sweep: venv $(COSIM)
	mkdir -p $(STUDIES)
	$(SIGNOFF) sim $(CONFIG) convert --corner ss_cold,ff_hot --at cx=$(SWEEP_CX) 2>&1 \
	  | tee $(STUDIES)/count-sweep.log

packet-2f: venv $(COSIM)
	mkdir -p $(STUDIES)
	$(SIGNOFF) sim benches/packet_2f.toml packet_2f --corner tt --samples 0 2>&1 \
	  | tee $(STUDIES)/packet-2f.log

packet-2f-d8: venv $(COSIM)
	mkdir -p $(STUDIES)
	$(SIGNOFF) sim benches/packet_2f.toml packet_2f_d8 --corner tt --samples 0 2>&1 \
	  | tee $(STUDIES)/packet-2f-d8.log

# The datasheet's plots, from the last whole sign-off run of dacite.toml
plots: venv
	$(PYTHON) doc/plots.py build/signoff/dacite/spec

clean:
	rm -rf $(BUILD)
