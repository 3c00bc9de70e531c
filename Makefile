SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/culspike.toml
CORE := signoff/encoder_core.toml

.PHONY: all channel test unit layout signoff pending bench crossings

all: channel

channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0

# one bench at one corner while designing: make bench BENCH=jump CORNER=ss_cold
BENCH ?= jump
CORNER ?= tt
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

unit:
	$(PYTHON) -m pytest -q tests

# the drawn core, from its script: build/gds/CELL.gds
layout:
	$(PYTHON_EXE) layout/draw_core.py build/gds

signoff: layout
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
