# Fiedux

Fiedux is a 16-word by 16-bit true dual-port SRAM hard macro on IHP SG13G2. It is built from sg13_lv
devices for 1.08 to 1.32 V and -40 to 85 C, and runs at 250 MHz on both ports at once. Each port's
columns are read by a double-tail sense amplifier with cross-coupled PMOS control transistors (Mc1,
Mc2), NMOS switches under the input pair (Msw1, Msw2) and a 5-bit signed tail-imbalance offset trim.
A production test mode finds each amplifier's trim code by binary search with the bitlines held at
precharge. The circuit is hand-written ngspice SPICE, one block a file in `spice/`.

## 1. Block Diagram

Port B is the mirror of port A at the other end of the columns. The trim logic is not built yet, so
the benches drive the trim inputs from kit buffers.

```
 CLKA ENA WEA ADDRA[3:0] DINA[15:0]                 TM    (trim codes, TWORD, TSEL)
   |    |   |      |         |                       |              |
 +-------------------------------+                   |              |
 | ctrl A: input registers,      |<-- CLKB under TM --+              |
 | clock, precharge, wle, wen,   |                                  |
 | sense-enable chain            |                                  |
 +-------------------------------+                                  |
   |             |            |                                     |
 +----------+  +----------+  +------------------------------------------+
 | 2 predec |  | 16 wdrv  |  | 16 colrd: precharge and equalize A and B, |
 | 16 rowdec|  | (DIN reg)|  | sense amplifiers A and B with trim        |
 +----------+  +----------+  +------------------------------------------+
   | WLA[15:0]   | BLA, BLBA      | BLA, BLBA, BLB, BLBB    | outp, outn
 +---------------------------------------+              +--------------+
 | array, 16 x 16 8T cells, VDDARRAY     |              | 16 outlat A  |--> DOUTA[15:0]
 +---------------------------------------+              +--------------+
```

## 2. Results

Every figure below is from the schematic (no block is drawn yet) and was printed by the sign-off run
named under the table. A row marked pending is listed, with its reason, in `signoff/pending`.

RESULTS_TABLE

## 3. Use

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs the benches over corners and mismatch and holds each figure to the specification. Only a verdict of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the pending list |
| ngspice 45 | Simulator, with the kit's OSDI models |
| IHP SG13G2 PDK | Under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with pytest | Measurements and their tests (`fiedux/`, `tests/`) |

Two commands do all the work on a fresh machine:

```
make sim      # main job: the write-then-read bench (rw) at typical, with its figures
make test     # the tests that CI runs: pytest, then signoff run on signoff/fiedux.toml
```

`.ci/run` installs what is missing and runs `make test`. `make netlists` types out the generated
netlists and decks again, and `make bench BENCH=access CORNER=ss` runs one bench at one corner.

## 4. Simulation Time

TIMING_TEXT

## 5. Contents

| Folder | Contents |
|---|---|
| `spice/` | One block a file. `array.spice`, `fiedux.spice` and `critpath.spice` are typed out by `gen_array.py` and `gen_fiedux.py` |
| `benches/` | ngspice decks. The whole-macro decks and `access.sp` are typed out by `gen_benches.py` |
| `fiedux/` | Measurements in Python (read SNM, wrong-bit count) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and the design failures met |
| `tests/` | pytest tests of the measurements and of the generated files |
