# ------------------------------------------------------------------------------
# Makefile    build, simulate and sign off the current digitizer
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
VENV     := .venv
PYTHON   := $(VENV)/bin/python
VENV_OK  := $(VENV)/installed
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

SEQ := build/seq

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

# pip wants a writable home, and CI gives an empty one
PIP_HOME := $(if $(and $(HOME),$(shell test -w "$(HOME)" && echo yes)),$(HOME),$(CURDIR)/build/home)

.PHONY: all seq layout plot-layout sim test pytest signoff crossed clean

all: seq

# ==============================================================================
# Sequencer views
# ==============================================================================
# One RTL source gives both: the cell netlist for the transistor benches and
# the Icarus build that d_cosim runs in the functional benches.

seq: $(SEQ)/qie_seq.sp $(SEQ)/qie_seq_cosim.vvp

$(SEQ)/qie_seq.json: rtl/qie_seq.sv syn/qie_seq.tcl
	mkdir -p $(SEQ)
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l $(SEQ)/yosys.log -c syn/qie_seq.tcl

$(SEQ)/qie_seq.v: $(SEQ)/qie_seq.json

$(SEQ)/qie_seq.sp: $(SEQ)/qie_seq.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(CELLS)/spice/sg13g2_stdcell.spice $@

$(SEQ)/qie_seq_cosim.vvp: sim/qie_seq_cosim.sv rtl/qie_seq.sv
	mkdir -p $(SEQ)
	iverilog -g2012 -o $@ -s qie_seq_cosim $^ \
	    2> $(SEQ)/iverilog.log || { cat $(SEQ)/iverilog.log; exit 1; }

# ==============================================================================
# Drawn splitter core
# ==============================================================================
# The GDS is drawn afresh on every call, which takes seconds. A planted fault
# in the script then reaches the GDS whatever the file times in a copy.

layout:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/qie_split.py

plot-layout: layout
	$(KLAYOUT) -r scripts/plot_layout.py

# ==============================================================================
# Python environment
# ==============================================================================

$(SEQ)/qie_seq.sp: | $(VENV_OK)

$(VENV_OK): requirements.txt
	mkdir -p $(PIP_HOME)
	python3 -m venv $(VENV)
	HOME=$(PIP_HOME) $(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ==============================================================================
# Main bench at typical
# ==============================================================================

# The channel benches simulate the core's extracted layout, so it is drawn first.
sim: seq layout $(VENV_OK)
	signoff sim signoff/channel.toml channel --corner tt | tee build/channel_tt.log
	$(PYTHON) scripts/plot_channel.py build/signoff build/channel_tt.png

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: seq pytest signoff

pytest: $(VENV_OK)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is
# printed once both have ended; the core's runs take about a minute. Both
# simulate the core's extracted layout, so it is drawn first.
signoff: seq layout
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# ==============================================================================
# Crossed corners, outside CI
# ==============================================================================
# Each block bench runs once at every corner of benches/crossed.toml; the
# benches run side by side, the corners of one bench one after another.
# scripts/crossed_table.py collects the figures into doc/crossed_corners.rst.

CROSSED_BENCHES := input recovery wake_input coldstart pulldown split cint bank cmp drv sleep mux_buf headroom loop bufloop
CROSSED_CORNERS := $(shell awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && /^name/ { gsub(/"/, "", $$3); print $$3 }' benches/crossed.toml)

crossed: $(CROSSED_BENCHES:%=build/crossed/%.done)
	$(PYTHON) scripts/crossed_table.py build/crossed $(CROSSED_CORNERS) > doc/crossed_corners.rst

build/crossed/%.done: $(SEQ)/qie_seq.sp $(SEQ)/qie_seq_cosim.vvp $(VENV_OK)
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do \
	    signoff sim benches/crossed.toml $* --corner $$corner --samples 0 \
	        > build/crossed/$*.$$corner.log 2>&1 || echo "$* $$corner: bench failed" >> build/crossed/$*.$$corner.log; \
	done
	touch $@

clean:
	rm -rf build
