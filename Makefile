# ------------------------------------------------------------------------------
# Makefile    build, simulate and sign off the current digitizer
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON   ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

SEQ := build/seq

.PHONY: all seq sim test pytest signoff clean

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
# Main bench at typical
# ==============================================================================

sim: seq
	signoff sim signoff/channel.toml channel --corner tt | tee build/channel_tt.log
	$(PYTHON) scripts/plot_channel.py build/signoff build/channel_tt.png

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: seq pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq
	status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
