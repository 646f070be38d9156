# Fiedux

Fiedux is a 16-word by 16-bit true dual-port SRAM hard macro on IHP SG13G2. It is built from sg13_lv
devices for 1.08 to 1.32 V and -40 to 85 C, and runs at 250 MHz on both ports at once. Each port's columns are read by a double-tail sense amplifier with cross-
coupled PMOS control transistors (Mc1, Mc2), NMOS switches under the input pair (Msw1, Msw2) and a
5-bit signed tail-imbalance offset trim. Two neutralisers on sense enable return to the floating
bitlines the charge that the input pair's channel takes from them as the amplifier fires, so the
trim holds its step in a read's own input condition. A production test mode finds each amplifier's
trim code by binary search, with the bitlines floating after precharge as in a read and one extra
trim unit switched in to centre the search's residual. Each block is a hand-written SPICE subcircuit, one a
file in `spice/`; the array, the whole macro and the critical-path netlist are typed out by the
scripts beside them. The column periphery (colrd) is drawn by a script with the kit's PCells, and
every bench simulates its extracted netlist. The test-mode logic is synthesisable SystemVerilog
taken through the kit's stock OpenROAD flow, and a real-number SystemVerilog model of the macro is
characterised from the blocks. The [datasheet](doc/datasheet.md) gives the pins, the timing, the
test mode with its register map, the figures at every corner and the known limits.

## 1. Block Diagram

Port B is the mirror of port A at the other end of the columns. The trim logic drives the 160 trim
code inputs, the trim word and its select. The whole-macro benches of CI drive those inputs from kit
buffers, and the co-simulated test-mode search (section 2) drives them from the logic.

```
 CLKA ENA WEA ADDRA[3:0] DINA[15:0]                 TM    trim logic (rtl/): SAR search, 160-bit
   |    |   |      |         |                       |    register, port B readout and reload, on
   |    |   |      |         |                       |    CLKB through clock gates enabled by TM
   |    |   |      |         |                       |              | trim codes, TWORD, TSEL
   |    |   |      |         |                       |              |
 +-------------------------------+                   |              |
 | ctrl A: input registers,      |<-- CLKB under TM --+              |
 | clock, precharge, wle, wen,   |                   |              |
 | sense-enable chain            |                   |              |
 +-------------------------------+                   |              |
   |             |            |                      v              |
 +----------+  +----------+  +------------------------------------------+
 | 2 predec |  | 16 wdrv  |  | 16 colrd (drawn): precharge and equalize |
 | 16 rowdec|  | (DIN reg)|  | A and B, sense amplifiers A and B with   |
 +----------+  +----------+  | neutralisers, trim and TM unit           |
   |             |           +------------------------------------------+
   | WLA[15:0]   | BLA, BLBA      | BLA, BLBA, BLB, BLBB    | outp, outn
 +---------------------------------------+              +--------------+
 | array, 16 x 16 8T cells, VDDARRAY     |              | 16 outlat A  |--> DOUTA[15:0]
 +---------------------------------------+              +--------------+
```

## 2. Results

Every figure in the table below was printed by one run, except the rows that section 2.1 gives:
`.ci/run` (pytest, the drawing and its extraction, then `signoff run` on `signoff/fiedux.toml` and
on `signoff/colrd.toml`) on a clean clone of commit cefe0d1 with an empty HOME, on 2026-12-26. It
exited 0. `signoff/fiedux.toml` ended SIGNOFF OPEN, which is not a sign-off: only SIGNOFF PASS is
signed off, and OPEN means that every row that missed is listed, with its reason, in
`signoff/pending`. `signoff/colrd.toml`, the drawn column alone, ended SIGNOFF PASS. The four
planted faults (three in `signoff/fiedux.toml`, one in `signoff/colrd.toml`) were caught. The
commits after cefe0d1 change only documents and the pending list's reasons.

In every bench that holds colrd, colrd is simulated from the extraction of its drawing (capacitance
only, its fingers regrouped as the schematic's devices), and every other block from its SPICE
schematic, because no other block is drawn yet. The snm bench holds the bitcell alone, so its
figure is from the schematic. Worst is the worst corner or sample of the row.

| Row | Limit | Corners | View | Worst (where) and the other corners | Status |
|---|---|---|---|---|---|
| function (rw: wrong bits, 250 MHz) | 0 | tt ss ff fs sf | extracted colrd | 0 | met |
| function_all_rows (march: wrong bits) | 0 | tt | extracted colrd | 0 | met |
| read_access (access: clock to DOUT) | 3.5 ns max | tt ss ff fs sf | extracted colrd | 2.62 ns (ss); tt 1.64, ff 1.18, fs 2.11, sf 2.03 | met |
| bl_split (access: split at sense enable) | 100 mV min | ss | extracted colrd | 225 mV | met |
| offset_trimmed (trim: 30 samples, both ports, other port firing and quiet) | +-4 mV | tt ss ff | extracted colrd | -2.72 mV (ss); tt -2.16 to +1.41, ss -2.72 to +1.22, ff -1.78 to +1.22 | met |
| trim_step (trimdac: largest step, both ports) | 3.0 mV max | tt ss ff fs sf | extracted colrd | 2.85 mV (ff, port B; port A 2.84); tt 2.65, ss 2.69, fs 2.40, sf 2.58 | met |
| trim_range_pos (trimdac: code +15) | 32 mV min | tt ss ff fs sf | extracted colrd | +33.1 mV (fs, port A) | met |
| trim_range_neg (trimdac: code -16) | -32 mV max | tt ss ff fs sf | extracted colrd | -35.4 mV (fs) | met |
| read_snm (snm: mean minus 3 sigma, 30 samples) | 60 mV min | fs | schematic | 87.0 mV | met |
| array_leakage (leak: per bit, idle) | 1.5 nA max | ff | extracted colrd | 3.12 nA | pending, out of reach with the 8T cell |
| power (power: A writes, B reads) | 2.5 mW max | tt | extracted colrd | 3.01 mW, with the logic's five clock gates (section 2.3) | pending |
| test_mode (tm, the project's own row: wrong samples) | 0 | tt ss ff fs sf | extracted colrd | 0 | met |
| colrd_trim_step (colrd.toml: largest step, both ports) | 3.0 mV max | tt, ss wcs, ff bcs | extracted colrd | 2.84 mV (ff); tt 2.64, ss 2.69 | met |
| model_agreement (model: model against transistors) | 10 % max | all, 2 samples | extracted colrd | not measured in CI; 5.40 % in make model on the column with bitline capacitors (section 2.1) | pending |
| logic_bench (logic: failed checks of 396) | 0 | tt | RTL and model | 0 | met |
| flow_slack_slow, flow_slack_fast (flow: worst slack, 5 % derate) | 0 ns min | tt | routed logic | +0.014 ns slow, +0.061 ns fast | met |
| flow_violations (flow: route and antenna) | 0 | tt | routed logic | 0 | met |
| cell_read_current (cellread, the project's own row: lower port) | 30 uA min | ss | schematic | 39.2 uA | met |
| offset_sigma_raw (stretch, trim at tt) | 8 mV max | tt | extracted colrd | 6.08 mV | met, stretch rows gate nothing |
| offset_sigma_raw_portb (stretch, trim at tt) | 8 mV max | tt | extracted colrd | 4.92 mV | met |
| function_330mhz (stretch) | 0 | tt | extracted colrd | 0 | met |

The drawn column passes the kit's DRC deck and LVS, and the four planted faults are caught: a cell
pull-down narrowed to 0.40 um fails read_snm, port A's access device at the pull-up's 0.40 um
length fails cell_read_current, a search that keeps a trial bit on a 0 fails the logic bench, and a
missing via on the amplifiers' input trunks fails LVS. The trim rows rest on the neutralisers and
on both ports' bitlines carrying the same drawn load (section 4). trimdac reads each decision
1.5 ns after sense enable and the trim bench 2.1 ns after it, and both drive sense enable through
one column's share of ctrl's last two stages. The leakage misses because two minimum access devices
and a minimum pull-down already pass 1.77 nA at ff, and the neutralisers' gate current adds about
0.36 nA a bit (Fiedux Design Failures, sections 10 and 29).

### 2.1 Benches Outside CI

Three benches do not fit in CI's time (section 6) and run by make targets.

`make carry` runs `carry/carry.toml`, the step from trim code 0 to -1 on both ports over 30 mismatch
samples at tt, ss and ff, against the specification's 3.0 mV for the largest step (run of
2026-12-26 on commit cefe0d1, extracted colrd). It failed: the units are not yet sized for matching
at that carry, which `signoff/pending` lists as carry-unit-matching. The table gives the record.

| Corner | Mean | Sigma | Largest | Smallest | Over 3.0 mV | Below zero |
|---|---|---|---|---|---|---|
| tt | 2.27 mV | 1.32 mV | 4.64 mV | -0.86 mV | 19 of 60 | 3 |
| ss | 2.31 mV | 1.94 mV | 5.97 mV | -2.06 mV | 23 of 60 | 8 |
| ff | 2.46 mV | 1.04 mV | 4.20 mV | -0.04 mV | 18 of 60 | 1 |

`make model` and `make tm-search` run the model bench and the co-simulated test-mode search from
`signoff/long.toml`. Both were last run on the column with bitline capacitors, and neither was run
on the neutralised column of this step, so their rows stay on the pending list with those figures.
`make model` (commit 80b308d) put the model's access time within 3.6 to 5.4 % of the critical
path's in nine runs, against 10 %; at ss sample 2 the die deck found no operating point. The ten
runs took 3,520 core-seconds. `make tm-search` (the deck of commit 2a77c8c and the trim logic of
commit 55b8ffe) passed every check at tt, ss and ff (1,140 each), with the codes read back for
amplifiers 15 and 31 within one code of the trim bench's nominal codes, in 1,697 core-seconds for
the three runs.

### 2.2 Read Cell During the Decision

The amplifier's kick pulls the high bitline of a read down while it decides, with the wordline
still on, and the bitline pulls on the read cell's high node through the access device. The access
bench prints the lowest level of that node during the decision and the trip point of the cell's
inverter, which it finds from a half-cell with its output tied to its input. The table below gives
them at each corner in the sign-off run of section 2. The margin is over 150 mV everywhere, at the
crossings too (section 3), so the wordline stays on while the amplifiers fire.

| Corner | Lowest high node | Trip point | Margin |
|---|---|---|---|
| tt | 1.191 V | 0.569 V | 622 mV |
| ss | 1.079 V | 0.513 V | 565 mV |
| ff | 1.259 V | 0.627 V | 632 mV |
| fs | 1.067 V | 0.510 V | 557 mV |
| sf | 1.075 V | 0.525 V | 550 mV |

### 2.3 Power by Block

The power bench runs the macro on its own copy of the top level, in which each block group draws
from a supply of its own, and power_mw is their sum. The table gives each group's share in the
sign-off run of section 2 (tt, extracted colrd) beside the budget of the plan's 9.6 pJ a cycle and
the drawn column's shares before this step (the column with bitline capacitors, commit 41fbc16).

| Group | Before, pJ a cycle | Now, pJ a cycle | Now, mW | Budget, pJ a cycle |
|---|---|---|---|---|
| Sense amplifiers with their trim drivers and output buffers | 7.09 | 5.34 | 1.334 | 4.6 |
| ctrl, both ports | 2.80 | 2.97 | 0.742 | 2.0 |
| Bitlines, precharge and cells | 2.61 | 1.83 | 0.459 | 1.2 |
| Write drivers with their DIN registers | 1.10 | 1.10 | 0.274 | 1.0 |
| Output latches and DOUT loads | 0.52 | 0.52 | 0.131 | 0.5 |
| Decoders and wordlines | 0.19 | 0.19 | 0.048 | 0.2 |
| Trim logic clock gates | 0.07 | 0.07 | 0.019 | 0.1 |
| Total | 14.38 (3.60 mW) | 12.03 | 3.006 | 9.6 (2.4 mW) |

The row is not met. Taking the bitline capacitors off and returning the drag with the neutralisers
saved 0.59 mW, and the compacted column's wiring still costs about 130 fJ an amplifier a read.
Sense enable takes 1.69 pJ of ctrl's 2.97 pJ, with about 73 fF an amplifier (tail device,
neutralisers, 22.9 fF of drawn wire). Fiedux Design Failures, section 33, records the four attempts
and why the reading port's wordline stays on to the falling edge.

## 3. Crossings

The shortest bench of each block runs once at the crossings of the ranges that the locked corners
leave out, outside CI: `make crossings` runs `crossings/crossings.toml` with `--release`, so a missed
row fails the target. The figures below come from `make crossings JOBS=7` on 2026-12-26 on the tree
of commit 99df815 (the circuits of the sign-off run of section 2), with colrd as extracted and
access at reltol 1e-4. It ended SIGNOFF PASS.

| Crossing | Process, supply, temperature, wires | read_access | bl_split | Largest trim step, A / B | Range +15, A / B | Range -16, A / B | Cell margin |
|---|---|---|---|---|---|---|---|
| ss_1v08_85c | ss, 1.08 V, 85 C | 2.64 ns | 264 mV | 2.59 / 2.59 mV | +35.8 / +36.2 mV | -38.5 / -39.0 mV | 577 mV |
| ff_1v32_m40c | ff, 1.32 V, -40 C | 1.07 ns | 351 mV | 2.88 / 2.92 mV | +40.3 / +40.8 mV | -43.1 / -43.6 mV | 667 mV |
| ff_1v08_85c | ff, 1.08 V, 85 C | 1.64 ns | 306 mV | 2.39 / 2.43 mV | +33.3 / +33.7 mV | -35.8 / -36.2 mV | 545 mV |
| ss_bcs | ss, 1.08 V, -40 C, bcs | 2.62 ns | 246 mV | 2.59 / 2.64 mV | +35.7 / +36.3 mV | -38.4 / -39.0 mV | 565 mV |
| ff_wcs | ff, 1.32 V, 85 C, wcs | 1.18 ns | 367 mV | 2.84 / 2.88 mV | +39.9 / +40.2 mV | -42.6 / -43.1 mV | 635 mV |

The limits are the specification's: read_access at most 3.5 ns, bl_split at least 100 mV, the
largest step at most 3.0 mV and each range at least 32 mV. The cell margin is the read cell's
lowest high node during the decision less the cell's trip point (section 2.2). The read SNM (mean
minus 3 sigma of 30 samples) is at least 70.0 mV at every crossing, its lowest at ff_wcs, against
60 mV. The step at the cold fast crossing, which the column with bitline capacitors missed by
1.5 %, is met by 2.6 %, and the smallest range, at the fast hot crossing at low supply, by 4.1 %.

## 4. Layout

The column periphery, colrd, is drawn by `spice/colrd_layout.py`, a klayout.db script that places
the kit's PCells one at a time with the sizes that it reads from the schematic. `make layout` writes
the GDS to `build/gds/`, and `make layout-png` draws the picture below. Neither is committed. The
table gives the drawn column's size beside the column pitch of the bitcell.

| Figure | Value |
|---|---|
| Drawn width | 30.00 um |
| Column pitch of the bitcell | 5.0 um |
| Height | 121.25 um (172.69 um before this column was compacted) |
| Area | 3,638 um2 |

The drawn column does not fit the bitcell's pitch yet. Fitting it waits for a drawn array, and
`signoff/pending` lists it. Port A's amplifier sits above port B's along the column, each symmetric
about the column's centre line, so each amplifier's two inputs see the other port alike. The input
pairs and Mc1/Mc2 are drawn common-centroid with dummies at the ends, each side's trim units are
interleaved in the rows of its tail half, the trim drivers stand beside the first stage, and every
port is labelled on metal. The script stops with a message where the kit or one of its PCells is
missing.

![colrd layout](doc/colrd_layout.png)

`signoff/colrd.toml` checks the drawing with the kit's KLayout DRC deck and LVS, and simulates
its Magic extraction (capacitance only). The project writes no rule script of its own for LU.b and
the wide-metal spacing, because the sign-off command's DRC runs the kit's deck with those rules
(LU.b among the latch-up rules, and M1.e, M1.f, Mn.e, Mn.f and TM2.bR among the metal rules).
`signoff/pending` lists that part with the same reason.

Magic writes every finger as a device, which doubled the simulation time, so `make extracted`
regroups the fingers as the schematic's devices (`spice/merge_fingers.py`) and keeps every
capacitor. The benches of every configuration simulate that netlist. The regrouped form follows the
schematic's device model, which gives a 60-finger device less gate charge than 60 separate fingers
(Fiedux Design Failures, section 18).

The drawn wire on the nets that set the trim step and the power is given below, summed over every
capacitor of the extraction.

| Net | Drawn wire |
|---|---|
| bla, blba (port A, with its stubs) | 15.3, 15.6 fF |
| blb, blbb (port B) | 15.6, 15.2 fF |
| saea, saeb | 22.9, 23.0 fF |
| outpa, outna | 24.0 fF |
| outpb, outnb | 10.0 fF |
| fn, fp of each amplifier | 18.7 fF |
| sp, sn of each amplifier | 34.1, 34.0 fF |

Port B's bitlines run past port A's amplifier, so port A's bitlines carry screened open stubs on
Metal5 that give both ports the same load, because the neutralised amplifier's step grows with its
bitline load (Fiedux Design Failures, section 32). The sense-enable trunks stay on Metal3 between
fn and fp, where each amplifier puts 8.8 fF of its sense-enable wire beside them.

## 5. Use

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs the benches over corners and mismatch, checks the drawn column's DRC, LVS and extraction, and holds each figure to the specification. Only a verdict of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the pending list |
| ngspice 45 | Simulator, with the kit's OSDI models |
| KLayout | Draws colrd from `spice/colrd_layout.py` with the kit's PCells |
| IHP SG13G2 PDK | Under `$PDK_ROOT/ihp-sg13g2` |
| Icarus Verilog 13 | The logic bench, the model, and the trim logic in the co-simulated test-mode search (ngspice's d_cosim) |
| Yosys, OpenROAD and OpenROAD-flow-scripts | The trim logic's flow, from `$FLOW_HOME` (default `/opt/orfs/flow`) with its ihp-sg13g2 platform |
| Python 3 with pytest | Measurements, the finger merge and their tests (`fiedux/`, `spice/`, `tests/`); `make plots` also needs matplotlib |

Two commands do all the work on a fresh machine:

```
make sim      # main job: the write-then-read bench (rw) at typical, with its figures
make test     # the tests that CI runs: pytest, then signoff run on signoff/fiedux.toml and signoff/colrd.toml
```

`.ci/run` installs what is missing and runs `make test`. `make netlists` types out the generated
netlists and decks again, `make bench BENCH=access CORNER=ss` runs one bench at one corner,
`make extracted` draws and extracts colrd, `make crossings` runs the crossings of section 3, and
`make carry` runs the trim step at the major carry over mismatch (section 2.1). `make model` and
`make tm-search` run the two benches that CI's time does not hold (section 2.1), and `make plots`
runs the named runs of the datasheet's plots and draws them. The targets outside CI take
`JOBS=N` for the number of runs at once (2 by default).

## 6. Simulation Time

The generated decks (whole macro and access) run at reltol 1e-3, and the trim benches at the
configuration's 1e-4, each on one ngspice thread. The trim benches start each operating point with
gmin stepping (noopiter), because the plain Newton iterations always failed there. The table
gives each bench's runs and run time in the last clean-clone `.ci/run`, at commit cc89517 (the
circuits of section 2's run at cefe0d1, with the same figures), with nothing else on the machine,
together with the rw run at tt of the same run, the yardstick by which runs on different machines
compare. Run times are taken from the times of each run's files, and each run is one
single-threaded process, so they stand for its core-seconds, except the flow, which runs on two
threads and prints its own core-seconds.

| Configuration | Bench | Runs | Run time (s) |
|---|---|---|---|
| fiedux | rw | 6 | 3,377 (607 at tt) |
| fiedux | march | 1 | 1,793 |
| fiedux | access (8 cycles) | 5 | 2,027 |
| fiedux | trim | 90 | 4,152 |
| fiedux | trimdac | 5 | 1,762 |
| fiedux | tm | 5 | 1,491 |
| fiedux | power, leak, snm, cellread | 33 | 458 |
| fiedux | flow (two threads) | 1 | 543 core-seconds |
| fiedux | logic | 1 | under 1 |
| colrd | trimdac | 3 | 873 |
| both | DRC, LVS, extraction and the four faults | | about 35 |

That run of `.ci/run` took 41 minutes 57 seconds on 8 cores and 16,373 core-seconds of CPU (user
and system time, as `/usr/bin/time` printed it), and the run at cefe0d1 took 40 minutes 3 seconds
and 15,752 core-seconds with the rw run at tt at 629 s. On this machine the sum is over the 14,000
core-seconds that a two-core machine allows. The machine was slower than in the README's earlier
runs: the rw run at tt took 607 s against 440 s in the run at c2c5d3f, the flow 543 core-seconds
against 424, and the rw deck of commit 41fbc16, the column with bitline capacitors, took 586 s at
tt on the same machine after the run at cefe0d1, with five other runs beside it. Scaled by the rw
yardstick, the whole of CI is about 11,900 core-seconds at the speed of the run at c2c5d3f, under
the aim of 12,600, but no run on that machine confirms it, and `signoff/pending` keeps ci-time-aim
open. trimdac reads its decisions 1.5 ns after sense enable in place of 1.0 ns (Fiedux Design
Failures, section 30), and the compacted column's extraction holds 845 capacitors against 667. The
model bench (about 350 core-seconds a run, ten runs) and the co-simulated test-mode search (about
566 a run, three runs) would add about 5,200 and do not fit, so they run by `make model` and
`make tm-search` from `signoff/long.toml`, which CI does not run yet (section 2.1), and
`make carry` and `make crossings` run outside CI too.

## 7. Contents

| Folder | Contents |
|---|---|
| `spice/` | One block a file. `array.spice`, `fiedux.spice` and `critpath.spice` are typed out by `gen_array.py` and `gen_fiedux.py`. `colrd_layout.py` draws colrd, and `merge_fingers.py` merges the parallel fingers of its extracted netlist |
| `benches/` | ngspice decks. The whole-macro decks and `access.sp` are typed out by `gen_benches.py`, the model bench's decks by `gen_model.py`, and `column_load.spice`, the trim benches' bitline load, by `spice/gen_array.py`. `logic/` holds the logic bench, `model_tb.sv` the model's side of the model bench and `tm_logic.sv` the co-simulation's wrapper of the logic |
| `rtl/` | The test-mode trim logic, synthesisable SystemVerilog |
| `model/` | The real-number SystemVerilog model of the macro |
| `flow/` | The trim logic's flow: the script, its configuration, constraints and flow steps |
| `fiedux/` | Measurements in Python (read SNM, wrong-bit count, the logic bench's runner, the model bench) |
| `signoff/` | Sign-off configurations (`fiedux.toml`, `colrd.toml`, and `long.toml` for the benches outside CI), the locked limits and the pending list |
| `crossings/` | Configuration of the crossings of the ranges, run outside CI |
| `carry/` | Configuration of the trim step at the major carry over mismatch, run outside CI |
| `doc/` | Datasheet with its plots and their scripts (`plots/`), design review table, the design failures met, the records of the leakage row's three attempts (`records/`) and the layout picture |
| `tests/` | pytest tests of the measurements, the finger merge, the generated files, the trim benches' sense-enable drive, the logic bench's runner, the model bench and the flow's reports, with their cases and the planted faults |
