# Fiedux

Fiedux is a 16-word by 16-bit true dual-port SRAM hard macro on IHP SG13G2. It is built from sg13_lv
devices, with thick-oxide bitline capacitors, for 1.08 to 1.32 V and -40 to 85 C, and runs at 250
MHz on both ports at once. Each port's columns are read by a double-tail sense amplifier with cross-
coupled PMOS control transistors (Mc1, Mc2), NMOS switches under the input pair (Msw1, Msw2) and a
5-bit signed tail-imbalance offset trim. A production test mode finds each amplifier's trim code by
binary search, with the bitlines floating after precharge as in a read and one extra trim unit
switched in to centre the search's residual. Each block is a hand-written SPICE subcircuit, one a
file in `spice/`; the array, the whole macro and the critical-path netlist are typed out by the
scripts beside them. The column periphery (colrd) is drawn by a script with the kit's PCells, and
every bench simulates its extracted netlist.

## 1. Block Diagram

Port B is the mirror of port A at the other end of the columns. The trim logic is not built yet, so
the benches drive the trim inputs from kit buffers.

```
 CLKA ENA WEA ADDRA[3:0] DINA[15:0]                 TM    (trim codes, TWORD, TSEL)
   |    |   |      |         |                       |              |
 +-------------------------------+                   |              |
 | ctrl A: input registers,      |<-- CLKB under TM --+              |
 | clock, precharge, wle, wen,   |                   |              |
 | sense-enable chain            |                   |              |
 +-------------------------------+                   |              |
   |             |            |                      v              |
 +----------+  +----------+  +------------------------------------------+
 | 2 predec |  | 16 wdrv  |  | 16 colrd (drawn): precharge and equalize |
 | 16 rowdec|  | (DIN reg)|  | A and B, bitline capacitors, sense       |
 +----------+  +----------+  | amplifiers A and B with trim, TM unit    |
   |             |           +------------------------------------------+
   | WLA[15:0]   | BLA, BLBA      | BLA, BLBA, BLB, BLBB    | outp, outn
 +---------------------------------------+              +--------------+
 | array, 16 x 16 8T cells, VDDARRAY     |              | 16 outlat A  |--> DOUTA[15:0]
 +---------------------------------------+              +--------------+
```

## 2. Results

Every figure in this section was printed by one run: `.ci/run` (pytest, the drawing and its
extraction, then `signoff run` on `signoff/fiedux.toml` and on `signoff/colrd.toml`) on a clean clone
of commit c85603e with an empty HOME, on 2026-12-25. It exited 0, and both configurations ended
SIGNOFF OPEN, which is not a sign-off: only SIGNOFF PASS is signed off, and OPEN means that every
row that missed is listed, with its reason, in `signoff/pending`.

In every bench that holds colrd, colrd is simulated from the extraction of its drawing (capacitance
only, its fingers regrouped as the schematic's devices), and every other block from its SPICE
schematic, because no other block is drawn yet. The snm bench holds the bitcell alone, so its
figure is from the schematic. Worst is the worst corner or sample of the row.

| Row | Limit | Corners | View | Worst (where) and the other corners | Status |
|---|---|---|---|---|---|
| function (rw: wrong bits, 250 MHz) | 0 | tt ss ff fs sf | extracted colrd | 0 | met |
| function_all_rows (march: wrong bits) | 0 | tt | extracted colrd | 0 | met |
| read_access (access: clock to DOUT) | 3.5 ns max | tt ss ff fs sf | extracted colrd | 2.82 ns (ss); tt 1.73, ff 1.22, fs 2.25, sf 2.14 | met |
| bl_split (access: split at sense enable) | 100 mV min | ss | extracted colrd | 124 mV | met |
| offset_trimmed (trim: 30 samples, both ports, other port firing and quiet) | +-4 mV | tt ss ff | extracted colrd | -8.48 mV (ss, sample 18); 3 of 120 values outside at ss; tt -2.16 to +1.60, ff -1.78 to +1.59 | pending |
| trim_step (trimdac: largest step, both ports) | 3.0 mV max | tt ss ff fs sf | extracted colrd | 3.14 mV (ff, port B); tt 2.86, ss 2.67, fs 2.69, sf 2.61 | pending |
| trim_range_pos (trimdac: code +15) | 32 mV min | tt ss ff fs sf | extracted colrd | +33.2 mV (sf, port A) | met |
| trim_range_neg (trimdac: code -16) | -32 mV max | tt ss ff fs sf | extracted colrd | -35.6 mV (sf, port A) | met |
| read_snm (snm: mean minus 3 sigma, 30 samples) | 60 mV min | fs | schematic | 87.0 mV | met |
| array_leakage (leak: per bit, idle) | 1.5 nA max | ff | extracted colrd | 2.74 nA | pending, out of reach with the 8T cell |
| power (power: A writes, B reads) | 2.5 mW max | tt | extracted colrd | 3.58 mW | pending |
| test_mode (tm, the project's own row: wrong samples) | 0 | tt ss ff fs sf | extracted colrd | 42 (ss); 0 at tt, ff, fs and sf | pending |
| colrd_trim_step (colrd.toml: largest step, both ports) | 3.0 mV max | tt, ss wcs, ff bcs | extracted colrd | 3.19 mV (ff, port B); tt 2.81, ss 2.62 | pending |
| model_agreement | 10 % max | all | | not built | pending |
| logic_bench, flow_slack_slow, flow_slack_fast, flow_violations | | tt | | not built | pending |
| offset_sigma_raw, offset_sigma_raw_portb (stretch, trim at tt) | 8 mV max | tt | extracted colrd | 6.35 mV (port A), 5.58 mV (port B) | met |
| function_330mhz (stretch) | 0 | tt | extracted colrd | 0 | met |

The drawn column passes the kit's DRC deck and LVS, and both planted faults are caught: a cell
pull-down narrowed to 0.40 um fails read_snm, and a missing via on the amplifiers' input trunks
fails LVS. On colrd's schematic, before the output buffers and with the decision read at
1.6 ns, the trim bench met the trimmed offset at all three corners over 30 samples (tt -1.41 to
+1.22 mV, ss -1.03 to +1.22 mV, ff -1.59 to +1.41 mV), and trimdac met every row at all five
corners (largest step 2.95 mV at ff, smallest range +32.85 mV at sf). The drawn
column loses that margin for the causes given in section 4, and Fiedux Design Failures (sections 13
and 16 to 20) gives each miss with its attempts. The leakage misses because two minimum access
devices and a minimum pull-down already pass 1.77 nA at ff (section 10 there).

## 3. Crossings

The shortest bench of each block runs once at the crossings of the ranges that the locked corners
leave out, outside CI: `make crossings` runs `crossings/crossings.toml` with `--release`, so a missed
row fails the target. The figures below come from the run of 2026-12-25 on the tree of commit
157bdef, with colrd as extracted. The run failed on trim_step, and `signoff/pending` lists that
case under crossings-trim-step.

| Crossing | Process, supply, temperature, wires | read_access | bl_split | Largest trim step, A / B | Range +15, A / B | Range -16, A / B |
|---|---|---|---|---|---|---|
| ss_1v08_85c | ss, 1.08 V, 85 C | 2.82 ns | 147 mV | 2.38 / 2.57 mV | +33.1 / +35.4 mV | -35.3 / -38.5 mV |
| ff_1v32_m40c | ff, 1.32 V, -40 C | 1.11 ns | 184 mV | 3.08 / 3.33 mV (missed) | +42.8 / +46.5 mV | -45.8 / -49.8 mV |
| ff_1v08_85c | ff, 1.08 V, 85 C | 1.71 ns | 163 mV | 2.39 / 2.58 mV | +33.7 / +36.2 mV | -36.1 / -38.8 mV |
| ss_bcs | ss, 1.08 V, -40 C, bcs | 2.82 ns | 132 mV | 2.38 / 2.67 mV | +33.1 / +36.0 mV | -35.6 / -39.2 mV |
| ff_wcs | ff, 1.32 V, 85 C, wcs | 1.22 ns | 199 mV | 2.98 / 3.19 mV (missed) | +41.3 / +44.3 mV | -44.3 / -47.5 mV |

The limits are the specification's: read_access at most 3.5 ns, bl_split at least 100 mV, the
largest step at most 3.0 mV and each range at least 32 mV. The read SNM (mean minus 3 sigma of 30
samples) is at least 70.0 mV at every crossing, its lowest at ff_wcs, against 60 mV. An earlier run
of the same target on colrd's schematic found 57.75 mV there, and the cell's pull-down was widened
from 0.60 to 0.66 um (Fiedux Design Failures, section 3). The trim step misses at the fast crossings
for the cause of section 4: port B's longer bitline wiring.

## 4. Layout

The column periphery, colrd, is drawn by `spice/colrd_layout.py`, a klayout.db script that places
the kit's PCells one at a time with the sizes that it reads from the schematic. `make layout` writes
the GDS to `build/gds/`, and `make layout-png` draws the picture below. Neither is committed.

| Figure | Value |
|---|---|
| Drawn width | 26.46 um |
| Column pitch of the bitcell | 5.0 um |
| Height | 172.69 um |
| Area | 4,569 um2 |

The drawn column does not fit the bitcell's pitch yet. Fitting it waits for a drawn array, and
`signoff/pending` lists it. Port A's amplifier sits above port B's along the column, each symmetric
about the column's centre line, so each amplifier's two inputs see the other port alike. The input
pairs and Mc1/Mc2 are drawn common-centroid with dummies at the ends, each side's trim units are
interleaved in the rows of its tail half, and every port is labelled on metal. The script stops with
a message where the kit or one of its PCells is missing.

![colrd layout](doc/colrd_layout.png)

`signoff/colrd.toml` checks the drawing with the kit's KLayout DRC deck and LVS, and simulates
its Magic extraction (capacitance only). The project writes no rule script of its own for LU.b and
the wide-metal spacing, because the sign-off command's DRC runs the kit's deck with those rules
(LU.b among the latch-up rules, and M1.e, M1.f, Mn.e, Mn.f and TM2.bR among the metal rules).
`signoff/pending` lists that part with the same reason.

Magic writes every finger as a device, which doubled the simulation time, so `make extracted`
regroups the fingers as the schematic's devices (`spice/merge_fingers.py`) and keeps every
capacitor. The benches of both configurations and of the crossings simulate that netlist. The
regrouped form follows the schematic's device model, which gives a 60-finger device less gate
charge than 60 separate fingers (Fiedux Design Failures, section 18).

Three faults of the drawing are known. Port B's bitlines carry about 8.5 fF more wiring than port
A's, because they run past port A's amplifier, and port B's bitline capacitors are drawn narrower
(2.6 against 4 um) so that both amplifiers give one trim step. Each amplifier's sense enable runs
beside fn and fp (7.2 fF to each), which ctrl's sense-enable driver is sized to carry; on Metal5 it
would shed that load but cost the trim its margins. The outputs run the length of the column (16 to
27 fF). Fiedux Design Failures, sections 18 to 20, give the figures.

## 5. Use

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs the benches over corners and mismatch, checks the drawn column's DRC, LVS and extraction, and holds each figure to the specification. Only a verdict of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the pending list |
| ngspice 45 | Simulator, with the kit's OSDI models |
| KLayout | Draws colrd from `spice/colrd_layout.py` with the kit's PCells |
| IHP SG13G2 PDK | Under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with pytest | Measurements, the finger merge and their tests (`fiedux/`, `spice/`, `tests/`) |

Two commands do all the work on a fresh machine:

```
make sim      # main job: the write-then-read bench (rw) at typical, with its figures
make test     # the tests that CI runs: pytest, then signoff run on signoff/fiedux.toml and signoff/colrd.toml
```

`.ci/run` installs what is missing and runs `make test`. `make netlists` types out the generated
netlists and decks again, `make bench BENCH=access CORNER=ss` runs one bench at one corner,
`make extracted` draws and extracts colrd, and `make crossings` runs the crossings of section 3.

## 6. Simulation Time

Whole-macro decks run at reltol 1e-3 and the access and trim benches at the configuration's
1e-4, each on one ngspice thread. The table gives each bench's runs and run time in the last full
clean-clone `.ci/run`, on commit ccd1d7d (which differs from the run of section 2 only in the
documents and the reasons of the pending list), with nothing else on the machine. It printed the
same figures as the run of section 2. Run times are taken from the times of each run's deck and log.

| Configuration | Bench | Runs | Run time (s) |
|---|---|---|---|
| fiedux | rw | 6 | 2,661 |
| fiedux | march | 1 | 1,274 |
| fiedux | access (8 cycles) | 5 | 2,552 |
| fiedux | trim | 90 | 3,029 |
| fiedux | trimdac | 5 | 1,044 |
| fiedux | tm | 5 | 1,032 |
| fiedux | power, leak, snm | 32 | 282 |
| colrd | trimdac | 3 | 658 |
| both | DRC, LVS, extraction and the two faults | | about 25 |

The benches add up to about 12,560 s. That run of `.ci/run` took 30 minutes 39 seconds on 8 cores
and 12,576 core-seconds of CPU (user and system time, as `/usr/bin/time` printed it), within the
12,600 core-seconds that a two-core machine allows by only 0.2 %, and over the aim of 10,800. Two
earlier clean runs of the same circuits took 11,747 core-seconds (c85603e, with `make crossings`
sharing the machine) and 12,307 (b8d71ae), so the total varies by a few percent from run to run and
can pass the limit. The model, the trim logic and its flow are not built yet and will add to it, so
the trim bench (90 runs) and rw (6 runs) must give back time first. The access bench already runs 8
cycles instead of 11.55, and trimdac starts each code's search from the prediction of the two codes
before it.

## 7. Contents

| Folder | Contents |
|---|---|
| `spice/` | One block a file. `array.spice`, `fiedux.spice` and `critpath.spice` are typed out by `gen_array.py` and `gen_fiedux.py`. `colrd_layout.py` draws colrd, and `merge_fingers.py` merges the parallel fingers of its extracted netlist |
| `benches/` | ngspice decks. The whole-macro decks and `access.sp` are typed out by `gen_benches.py`, and `column_load.spice`, the trim benches' bitline load, by `spice/gen_array.py` |
| `fiedux/` | Measurements in Python (read SNM, wrong-bit count) |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `crossings/` | Configuration of the crossings of the ranges, run outside CI |
| `doc/` | Design review table, the design failures met and the layout picture |
| `tests/` | pytest tests of the measurements, the finger merge and the generated files, with their cases and the planted faults |
