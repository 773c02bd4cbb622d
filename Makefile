# ==========================================================================
# Makefile    ONDAC build, main job and tests
# ==========================================================================
SHELL      := /bin/bash
PYTHON     ?= python3
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp
PYTHON_EXE ?= /opt/eda/bin/python3
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ_SPICE  := build/seq/ondac_seq.spice
LUT_STAMP  := build/lut/.done
STRING_GDS := build/gds/ondac_string.gds

.PHONY: all setup seq layout kit-rules lut sizing wakeup steps flow datasheet test pytest signoff pending crossings clean

# --------------------------------------------------------------------------
# Main job: build, then the whole macro's wake-up at typical
# --------------------------------------------------------------------------
all: setup seq wakeup

setup: build/.setup

build/.setup: requirements.txt
	@for tool in ngspice yosys iverilog signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	@mkdir -p build && touch $@

seq: $(SEQ_SPICE)

$(SEQ_SPICE): rtl/ondac_seq.sv rtl/synth.tcl rtl/spice_netlist.py
	@mkdir -p build/seq
	yosys -q -c rtl/synth.tcl
	$(PYTHON) rtl/spice_netlist.py build/seq/ondac_seq.json $@

layout: $(STRING_GDS)

$(STRING_GDS): layout/ondac_string.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/ondac_string.py $@

kit-rules: layout
	$(PYTHON_EXE) layout/kit_rules.py $(STRING_GDS)

lut: $(LUT_STAMP)

$(LUT_STAMP): sizing/lut.py
	$(PYTHON) sizing/lut.py
	@touch $@

sizing: lut
	$(PYTHON) sizing/size.py

wakeup: seq layout
	signoff sim signoff/ondac.toml top --corner tt

# every code step through the real-number model, tt parameters
steps:
	@mkdir -p build/model/steps
	$(PYTHON) benches/model/steps.py --out doc/model_steps.rst --full build/model/steps/model_steps_full.rst

# datasheet tables and plots from the last 'signoff run signoff/ondac.toml'
datasheet:
	signoff sim signoff/ondac.toml pd_blocks --corner tt,ff_hot
	$(PYTHON) doc/datasheet.py --commit $$(git rev-parse --short HEAD)

# sequencer through the stock ORFS flow
flow: seq
	bash flow/run.sh

# --------------------------------------------------------------------------
# Tests: pytest, then every sign-off configuration whole
# --------------------------------------------------------------------------
# pytest runs beside the sign-off, which keeps the other cores busy
test: setup seq layout kit-rules sizing
	$(MAKE) --no-print-directory -j2 pytest signoff
	$(MAKE) --no-print-directory pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

# --------------------------------------------------------------------------
# Outside CI: shortest benches at the crossings of the ranges
# --------------------------------------------------------------------------
crossings: seq layout
	for corner in ff_cold ff_hot_low fs_hot_low ss_cold_bcs ff_hot_wcs; do \
	  signoff sim benches/crossings.toml stab inl wake --corner $$corner --samples 0 | tee build/crossings.$$corner.log; done

clean:
	rm -rf build
