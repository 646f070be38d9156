# ---------------------------------------------------------------------------
# Makefile : Fiedux netlists, simulations and tests
# ---------------------------------------------------------------------------
CONFIG  := signoff/fiedux.toml
CONFIGS := signoff/fiedux.toml signoff/colrd.toml
PYTHON  ?= python3
CORNER  ?= tt
JOBS    ?= 2

.PHONY: all netlists sim bench test pytest signoff corners clean model tm-search tm-column plots carry

all: netlists

# ---------------------------------------------------------------------------
# Generated netlists and decks
# ---------------------------------------------------------------------------
netlists:
	$(PYTHON) spice/gen_array.py
	$(PYTHON) spice/gen_fiedux.py
	$(PYTHON) benches/gen_benches.py
	$(PYTHON) benches/gen_model.py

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

# Every configuration in signoff/, the drawn column first built and extracted
signoff: extracted
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ---------------------------------------------------------------------------
# Drawn column periphery and its picture
# ---------------------------------------------------------------------------
.PHONY: layout layout-png extracted

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r spice/colrd_layout.py -rd out=build/gds/colrd.gds

# Magic's netlist of the drawn column, its fingers regrouped as the schematic's devices. The
# extraction reads a copy of the configuration without its extracted key, because signoff extract
# would otherwise hand back the merged netlist of the last build.
extracted: layout
	mkdir -p build/extracted
	sed '/^extracted /d' signoff/colrd.toml > build/extracted/magic.toml
	signoff extract build/extracted/magic.toml colrd
	$(PYTHON) spice/merge_fingers.py build/extracted/colrd.spice spice/colrd.spice build/extracted/colrd_merged.spice

layout-png:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r spice/colrd_layout.py -rd out=build/gds/colrd.gds -rd png=doc/colrd_layout.png

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Shortest benches at the crossings of the ranges, outside CI
# ---------------------------------------------------------------------------
# Phony because crossings/ is a folder. --release fails the run on any row that a
# pending list would otherwise leave open. signoff reads the decks as it starts but hashes
# them in its report as it ends, so their sums are taken here first.
.PHONY: crossings
crossings: extracted
	mkdir -p build/crossings-inputs
	sha256sum benches/snm.sp benches/access.sp benches/trimdac.sp spice/*.spice > build/crossings-inputs/sha256
	signoff run crossings/crossings.toml --release -j $(JOBS) --out build/crossings

# ---------------------------------------------------------------------------
# Trim steps at the largest carries over mismatch, outside CI
# ---------------------------------------------------------------------------
# The steps from code -1 to 0, +7 to +8 and -9 to -8 on both ports over 30 mismatch samples at
# tt, ss and ff. --release fails the target on any step over 3.0 mV, and the README records the
# result.
carry: extracted
	signoff run carry/carry.toml --release -j $(JOBS) --out build/carry

# ---------------------------------------------------------------------------
# Benches too long for CI
# ---------------------------------------------------------------------------
# Every corner and both samples of model_agreement, the co-simulated test-mode search at the
# corners of its row, and the column search at sf. CI's time does not hold them, so
# long/long.toml keeps them apart.
model: extracted
	signoff sim long/long.toml model -j 2 --out build/model

tm-search: extracted
	signoff sim long/long.toml tm_search -j 3 --out build/tm-search

tm-column: extracted
	signoff sim long/long.toml tm_column -j $(JOBS) --out build/tm-column

# ---------------------------------------------------------------------------
# Datasheet plots from named runs
# ---------------------------------------------------------------------------
plots: extracted
	signoff sim $(CONFIG) trimdac --corner tt,ss,ff -j 3 --out build/plots/trimdac
	signoff sim $(CONFIG) trim --corner tt -j 2 --out build/plots/trim
	signoff sim $(CONFIG) access --corner ss --out build/plots/access
	$(PYTHON) doc/plots/trim_transfer.py build/plots/trimdac doc/trim_transfer.png
	$(PYTHON) doc/plots/offsets.py build/plots/trim doc/offsets.png
	$(PYTHON) doc/plots/read_waveform.py build/plots/access doc/read_waveform.png
