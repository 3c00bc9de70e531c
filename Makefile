SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/culspike.toml

.PHONY: all channel test unit signoff pending bench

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

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending
