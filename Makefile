# ---------------------------------------------------------------------------
# Makefile : Fiedux netlists, simulations and tests
# ---------------------------------------------------------------------------
CONFIG  := signoff/fiedux.toml
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all netlists sim bench test pytest signoff corners clean

all: netlists

# ---------------------------------------------------------------------------
# Generated netlists and decks
# ---------------------------------------------------------------------------
netlists:
	$(PYTHON) spice/gen_array.py
	$(PYTHON) spice/gen_fiedux.py
	$(PYTHON) benches/gen_benches.py

# ---------------------------------------------------------------------------
# Main job: write-then-read bench at typical
# ---------------------------------------------------------------------------
sim:
	signoff sim $(CONFIG) rw --corner $(CORNER) --out build/sim/rw

# One bench at one corner while designing: make bench BENCH=access CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

# ---------------------------------------------------------------------------
# Tests: what CI runs
# ---------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
