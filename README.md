# Fiedux

Fiedux is a 16-word by 16-bit true dual-port SRAM hard macro on IHP SG13G2. It is built from sg13_lv
devices for 1.08 to 1.32 V and -40 to 85 C, and runs at 250 MHz on both ports at once. Each port's
columns are read by a double-tail sense amplifier with cross-coupled PMOS control transistors (Mc1,
Mc2), NMOS switches under the input pair (Msw1, Msw2) and a 5-bit signed tail-imbalance offset trim.
A production test mode finds each amplifier's trim code by binary search with the bitlines held at
precharge. Each block is a hand-written SPICE subcircuit, one a file in `spice/`; the array, the
whole macro and the critical-path netlist are typed out by the scripts beside them.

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

Every figure below was printed by one run: `.ci/run` (pytest, then `signoff run
signoff/fiedux.toml`) on a clean clone of the repository at commit 0c1e6a2, on 2026-12-25. Every
figure is from the schematic; no block is drawn or extracted yet. The run ended SIGNOFF OPEN, which
is not a sign-off: only SIGNOFF PASS is signed off, and OPEN means that every row that missed is
listed, with its reason, in `signoff/pending`. Worst is the worst corner or sample of the row.

| Row | Limit | Corners | Worst (where) | Status |
|---|---|---|---|---|
| function (rw: wrong bits, 250 MHz) | 0 | tt ss ff fs sf | 0 | met |
| function_all_rows (march: wrong bits) | 0 | tt | 0 | met |
| read_access (access: clock to DOUT) | 3.5 ns max | tt ss ff fs sf | 2.02 ns (ss); tt 1.32, ff 0.99, fs 1.71, sf 1.58 | met |
| bl_split (access: split at sense enable) | 100 mV min | ss | 382 mV | met |
| offset_trimmed (trim: 30 samples, both ports) | +-4 mV | tt ss ff | -7.73 mV (ff); tt -5.53 to +4.87, ss -7.14 to +3.85 | pending |
| trim_step (trimdac: largest step) | 3.0 mV max | tt ss ff fs sf | 2.78 mV (ss) | met |
| trim_range_pos (trimdac: code +15) | 32 mV min | tt ss ff fs sf | +34.2 mV (fs) | met |
| trim_range_neg (trimdac: code -16) | -32 mV max | tt ss ff fs sf | -36.4 mV (fs) | met |
| read_snm (snm: mean minus 3 sigma, 30 samples) | 60 mV min | fs | 78.4 mV | met |
| array_leakage (leak: per bit, idle) | 1.5 nA max | ff | 2.65 nA | pending, out of reach with the 8T cell |
| power (power: A writes, B reads) | 2.5 mW max | tt | 1.91 mW | met |
| test_mode (tm, the project's own row: wrong bits) | 0 | tt ss ff fs sf | 0 | met |
| model_agreement | 10 % max | all | not built | pending |
| logic_bench, flow_slack_slow, flow_slack_fast, flow_violations | | tt | not built | pending |
| offset_sigma_raw (stretch) | 8 mV max | tt | 8.85 mV (port A) | missed, gates nothing |
| function_330mhz (stretch) | 0 | tt | 0 | met |

The trimdac mean step runs from 2.28 mV (fs) to 2.67 mV (ss), a spread of 1.17 over the corners.
The trimmed offset misses by more than the one step that the search leaves; on the sample examined,
kickback through the bitline source moved the threshold against the search, which runs with the
bitlines equalized; the leakage misses because two minimum access
devices and a minimum pull-down already pass 1.77 nA at ff. The design failures, with these causes
and the attempts made, are in Fiedux Design Failures (sections 10 and 11), in `doc/`.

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

Whole-macro decks run at reltol 1e-3 on one ngspice thread each. In the sign-off run named above,
with eight runs sharing the machine, rw at tt simulated 12.55 cycles of 4 ns in 468 s and the march
34.55 cycles in 1,422 s: 37 to 41 s for each simulated cycle of the whole macro. The access bench
(critical-path netlist, reltol 1e-4, 20 ps step) took 656 to 841 s a corner. The whole `signoff run`
took 2,044 s (34 minutes) on 8 cores, and `.ci/run` 2,046 s. An earlier run of the same circuits and
benches (commit f46b655) printed the same figures in 1,648 s, with rw at tt in 404 s and the march in
1,131 s; no circuit, bench or configuration changed between the two commits.

## 5. Contents

| Folder | Contents |
|---|---|
| `spice/` | One block a file. `array.spice`, `fiedux.spice` and `critpath.spice` are typed out by `gen_array.py` and `gen_fiedux.py` |
| `benches/` | ngspice decks. The whole-macro decks and `access.sp` are typed out by `gen_benches.py` |
| `fiedux/` | Measurements in Python (read SNM, wrong-bit count) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and the design failures met |
| `tests/` | pytest tests of the measurements and of the generated files |
