SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/culspike.toml
CORE := signoff/encoder_core.toml

.PHONY: all channel test unit layout cosim signoff pending bench crossings logic flow datasheet amplitude

all: channel

channel: cosim
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0

# one bench at one corner while designing: make bench BENCH=jump CORNER=ss_cold
BENCH ?= jump
CORNER ?= tt
bench: cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

unit:
	$(PYTHON) -m pytest -q tests

# the window counter outside signoff: its Icarus benches, and its sky130hd flow
logic:
	SIGNOFF_DIR=$(CURDIR)/build/logic $(PYTHON) benches/logic

flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) flow/run.py

# the drawn core, from its script: build/gds/CELL.gds
layout:
	$(PYTHON_EXE) layout/draw_core.py build/gds

# the window counter for the channel bench's d_cosim. vlnggen names its output
# after a .v source and exits 0 when verilator fails, so the library is checked
COSIM_DIR := build/cosim
COSIM := $(COSIM_DIR)/window_counter_cosim.so
COSIM_RTL := rtl/window_counter.sv rtl/window_counter_cosim.sv
cosim: $(COSIM)

$(COSIM): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module window_counter_cosim \
		$(abspath $(COSIM_RTL)) > vlnggen.log 2>&1 || true
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: vlnggen made no library" >&2; exit 1; }
	mv $(COSIM_DIR)/.so $@

signoff: layout cosim
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE)
	$(PYTHON) tools/check_core_rows $(CORE) build/signoff/encoder_core/spec/values.csv

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

# outside CI: each block's shortest bench at the crossings, recorded in doc/crossings.md
# (the table lands in build/signoff/crossings/spec/table.md)
crossings: layout
	$(SIGNOFF) run crossings/crossings.toml

# outside CI: the datasheet's curves (doc/*.png), from the channel and comp
# benches at tt and the jump_levels and ota benches at every corner
datasheet: layout cosim
	$(SIGNOFF) sim $(CONFIG) channel comp --corner tt --samples 0 --out build/datasheet/tt
	$(SIGNOFF) sim $(CONFIG) jump_levels ota --corner tt,ss_cold,ff_hot --samples 0 --out build/datasheet/corners
	$(PYTHON) tools/datasheet_plots build/datasheet/tt build/datasheet/corners doc

# outside CI: spike count in the burst's first full window against burst
# amplitude, from a fresh model bench at tt and three channel runs; writes
# doc/amplitude.png and build/amplitude/amplitude.md
amplitude: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/amplitude
	$(PYTHON) model/amplitude.py build/amplitude
