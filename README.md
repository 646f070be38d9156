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

Every figure in the table below was printed by one run, except the two rows that section 2.1 gives:
`.ci/run` (pytest, the drawing and its extraction, then `signoff run` on `signoff/fiedux.toml` and
on `signoff/colrd.toml`) on a clean clone of commit c2c5d3f with an empty HOME, on 2026-12-26. It
exited 0. `signoff/fiedux.toml` ended SIGNOFF OPEN, which is not a sign-off: only SIGNOFF PASS is
signed off, and OPEN means that every row that missed is listed, with its reason, in
`signoff/pending`. `signoff/colrd.toml`, the drawn column alone, ended SIGNOFF PASS. The four
planted faults (three in `signoff/fiedux.toml`, one in `signoff/colrd.toml`) were caught.

In every bench that holds colrd, colrd is simulated from the extraction of its drawing (capacitance
only, its fingers regrouped as the schematic's devices), and every other block from its SPICE
schematic, because no other block is drawn yet. The snm bench holds the bitcell alone, so its
figure is from the schematic. Worst is the worst corner or sample of the row.

| Row | Limit | Corners | View | Worst (where) and the other corners | Status |
|---|---|---|---|---|---|
| function (rw: wrong bits, 250 MHz) | 0 | tt ss ff fs sf | extracted colrd | 0 | met |
| function_all_rows (march: wrong bits) | 0 | tt | extracted colrd | 0 | met |
| read_access (access: clock to DOUT) | 3.5 ns max | tt ss ff fs sf | extracted colrd | 2.62 ns (ss); tt 1.63, ff 1.16, fs 2.10, sf 2.02 | met |
| bl_split (access: split at sense enable) | 100 mV min | ss | extracted colrd | 130 mV | met |
| offset_trimmed (trim: 30 samples, both ports, other port firing and quiet) | +-4 mV | tt ss ff | extracted colrd | -2.35 mV (ff); tt -1.59 to +1.59, ss -1.78 to +1.22, ff -2.35 to +1.41 | met |
| trim_step (trimdac: largest step, both ports) | 3.0 mV max | tt ss ff fs sf | extracted colrd | 2.95 mV (ff, port A; port B 2.90); tt 2.60, ss 2.43, fs 2.48, sf 2.38 | met |
| trim_range_pos (trimdac: code +15) | 32 mV min | tt ss ff fs sf | extracted colrd | +33.1 mV (sf, port B) | met |
| trim_range_neg (trimdac: code -16) | -32 mV max | tt ss ff fs sf | extracted colrd | -35.6 mV (sf) | met |
| read_snm (snm: mean minus 3 sigma, 30 samples) | 60 mV min | fs | schematic | 87.0 mV | met |
| array_leakage (leak: per bit, idle) | 1.5 nA max | ff | extracted colrd | 2.74 nA | pending, out of reach with the 8T cell |
| power (power: A writes, B reads) | 2.5 mW max | tt | extracted colrd | 3.60 mW, with the logic's five clock gates | pending |
| test_mode (tm, the project's own row: wrong samples) | 0 | tt ss ff fs sf | extracted colrd | 0 | met |
| colrd_trim_step (colrd.toml: largest step, both ports) | 3.0 mV max | tt, ss wcs, ff bcs | extracted colrd | 2.95 mV (ff, port A); tt 2.57, ss 2.43 | met |
| model_agreement (model: model against transistors) | 10 % max | all, 2 samples | extracted colrd | 5.40 % (ff sample 1); 3.6 to 5.4 % elsewhere, no figure at ss sample 2 | met in 9 of 10 runs of make model, outside CI; pending |
| logic_bench (logic: failed checks of 396) | 0 | tt | RTL and model | 0 | met |
| flow_slack_slow, flow_slack_fast (flow: worst slack, 5 % derate) | 0 ns min | tt | routed logic | +0.014 ns slow, +0.061 ns fast | met |
| flow_violations (flow: route and antenna) | 0 | tt | routed logic | 0 | met |
| cell_read_current (cellread, the project's own row: lower port) | 30 uA min | ss | schematic | 39.2 uA | met |
| test_mode_search (tm_search, the project's own row in long.toml: wrong samples) | 0 | tt ss ff | extracted colrd, logic in Icarus | 0 | met in make tm-search, outside CI; pending |
| offset_sigma_raw (stretch, trim at tt) | 8 mV max | tt | extracted colrd | 8.32 mV | missed, stretch rows gate nothing |
| offset_sigma_raw_portb (stretch, trim at tt) | 8 mV max | tt | extracted colrd | 5.38 mV | met |
| function_330mhz (stretch) | 0 | tt | extracted colrd | 0 | met |

The drawn column passes the kit's DRC deck and LVS, and the four planted faults are caught: a cell
pull-down narrowed to 0.40 um fails read_snm, port A's access device at the pull-up's 0.40 um
length fails cell_read_current (24.2 against 30 uA; it moves the model's bitline split at ss from
130 to 78.5 mV), a search that keeps a trial bit on a 0 fails the logic bench, and a missing via on
the amplifiers' input trunks fails LVS. The trim rows rest on two choices of this design. Port B's bitline capacitors are
narrower than port A's (2.6 against 4 um), because port B's bitlines carry about 8.5 fF more drawn
wiring, and a larger bitline load gives a larger step. The trim bench takes each decision 2.1 ns
after sense enable, because at ss an amplifier near its threshold is still undecided 1.1 ns after
it, and read then, 2 of 120 trimmed values fell outside +-4 mV (trimdac keeps 1.1 ns, where its
steps are monotonic at every corner). In a read at ss, sense enable
rises about 1.3 ns after the clock, so the test mode needs CLKB high for about 3.4 ns at ss, which
a 250 MHz CLKB does not give. The test mode therefore runs CLKB at 6.0 ns with 4.0 ns high (the
datasheet, section 4.2), where the co-simulated search of section 2.1 passes at ss, and Fiedux
Design Failures (sections 13, 18 and 20) gives the attempts. The raw offset sigma on port A
is a new draw of 30 samples, because the redrawn column orders its devices differently, and it
read 6.35 mV on the last draw. The leakage misses because two minimum access devices and a minimum
pull-down already pass 1.77 nA at ff (section 10 there).

### 2.1 Benches Outside CI

Two benches do not fit in CI's time (section 6) and run from `signoff/long.toml` by make targets.
Their rows stay on the pending list, with their figures, until they run in CI.

`make model` runs the model bench at every corner with two mismatch samples (run of 2026-12-26 on
commit 80b308d). The model's access time lay within 3.6 to 5.4 % of the critical path's in nine
runs, against 10 %. At ss sample 2 the die deck found no operating point, and that run gave no
figure. The ten runs took 3,520 core-seconds (about 350 a run, against the 250 that a model run
may take). The datasheet, section 6, gives every parameter and figure of every run.

`make tm-search` runs the whole macro in test mode with the trim logic co-simulated in Icarus, at
the test-mode clock of 6.0 ns with 4.0 ns high (run of 2026-12-26 with the deck of commit 2a77c8c
and the trim logic of commit 55b8ffe). One search runs from a start write on port B, and words 4 and 9 are read back.
Every check passed at tt, ss and ff (1,140 each), and the codes read back for amplifiers 15 and 31
were 0 and 1 at tt, 0 and 0 at ss and 0 and 1 at ff, each within one code of the trim bench's
nominal codes (0 and 1 at all three). The three runs took 1,697 core-seconds.

### 2.2 Read Cell During the Decision

The amplifier's kick pulls the high bitline of a read down while it decides, with the wordline
still on, and the bitline pulls on the read cell's high node through the access device. The access
bench prints the lowest level of that node during the decision and the trip point of the cell's
inverter, which it finds from a half-cell with its output tied to its input. The table below gives
them at each corner. The margin is over 150 mV everywhere, at the crossings too (section 3), so the
wordline stays on while the amplifiers fire.

| Corner | Lowest high node | Trip point | Margin |
|---|---|---|---|
| tt | 1.192 V | 0.569 V | 623 mV |
| ss | 1.079 V | 0.513 V | 566 mV |
| ff | 1.307 V | 0.627 V | 681 mV |
| fs | 1.075 V | 0.510 V | 565 mV |
| sf | 1.078 V | 0.525 V | 553 mV |

## 3. Crossings

The shortest bench of each block runs once at the crossings of the ranges that the locked corners
leave out, outside CI: `make crossings` runs `crossings/crossings.toml` with `--release`, so a missed
row fails the target. The figures below come from the run of 2026-12-26 on the tree of commit
bccb6ff, with colrd as extracted and access at reltol 1e-4 (the sign-off run of section 2 times
access at 1e-3). The run failed on trim_step at ff, 1.32 V, -40 C, and `signoff/pending` lists
that case under crossings-trim-step.

| Crossing | Process, supply, temperature, wires | read_access | bl_split | Largest trim step, A / B | Range +15, A / B | Range -16, A / B | Cell margin |
|---|---|---|---|---|---|---|---|
| ss_1v08_85c | ss, 1.08 V, 85 C | 2.62 ns | 152 mV | 2.38 / 2.36 mV | +32.9 / +33.1 mV | -35.5 / -35.3 mV | 578 mV |
| ff_1v32_m40c | ff, 1.32 V, -40 C | 1.05 ns | 191 mV | 3.05 / 3.04 mV (missed) | +42.8 / +42.0 mV | -45.8 / -45.1 mV | 672 mV |
| ff_1v08_85c | ff, 1.08 V, 85 C | 1.62 ns | 173 mV | 2.43 / 2.38 mV | +33.7 / +33.4 mV | -36.1 / -35.8 mV | 555 mV |
| ss_bcs | ss, 1.08 V, -40 C, bcs | 2.61 ns | 138 mV | 2.43 / 2.38 mV | +33.0 / +33.1 mV | -35.7 / -35.5 mV | 566 mV |
| ff_wcs | ff, 1.32 V, 85 C, wcs | 1.15 ns | 205 mV | 2.95 / 2.94 mV | +41.3 / +40.7 mV | -44.2 / -43.7 mV | 681 mV |

The limits are the specification's: read_access at most 3.5 ns, bl_split at least 100 mV, the
largest step at most 3.0 mV and each range at least 32 mV. The cell margin is the read cell's
lowest high node during the decision less the cell's trip point (section 2). The read SNM (mean
minus 3 sigma of 30 samples) is at least 70.0 mV at every crossing, its lowest at ff_wcs, against
60 mV. An earlier run of the same target on colrd's schematic found 57.75 mV there, and the cell's
pull-down was widened from 0.60 to 0.66 um (Fiedux Design Failures, section 3). The step misses by
1.5 % at the cold fast crossing, where the tail halves that keep the range at the hot slow crossing
leave it (Fiedux Design Failures, section 16).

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
`make extracted` draws and extracts colrd, and `make crossings` runs the crossings of section 3.
`make model` and `make tm-search` run the two benches that CI's time does not hold (section 2), and
`make plots` runs the named runs of the datasheet's plots and draws them.

## 6. Simulation Time

The generated decks (whole macro and access) run at reltol 1e-3, and the trim benches at the
configuration's 1e-4, each on one ngspice thread. The trim benches start each operating point with
gmin stepping (noopiter), because the plain Newton iterations always failed there. The table
gives each bench's runs and run time in the clean-clone `.ci/run` of section 2, on commit c2c5d3f,
with nothing else on the machine. Run times are taken from the times of each run's files, and each
run is one single-threaded process, so they stand for its core-seconds, except the flow, which runs
on two threads and prints its own core-seconds.

| Configuration | Bench | Runs | Run time (s) |
|---|---|---|---|
| fiedux | rw | 6 | 2,665 |
| fiedux | march | 1 | 1,368 |
| fiedux | access (8 cycles) | 5 | 1,619 |
| fiedux | trim | 90 | 2,938 |
| fiedux | trimdac | 5 | 1,044 |
| fiedux | tm | 5 | 1,215 |
| fiedux | power, leak, snm, cellread | 33 | 358 |
| fiedux | flow (two threads) | 1 | 424 core-seconds (299 s) |
| fiedux | logic | 1 | under 1 |
| colrd | trimdac | 3 | 598 |
| both | DRC, LVS, extraction and the four faults | | about 25 |

That run of `.ci/run` took 30 minutes 28 seconds on 8 cores and 12,138 core-seconds of CPU (user and
system time, as `/usr/bin/time` printed it), within the 12,600 core-seconds that a two-core machine
allows and over the aim of 10,800. The same decks took 11,734 at 03dcb19 and 11,881 at 4b1c706, and the run at 6e52661,
without the logic, its flow and the new faults, took 12,116; the trim bench's raw threshold now takes
6 bisection trials in place of 9 (3,367 s at 6e52661). The model bench (about 350 core-seconds a run, ten runs) and the co-simulated
test-mode search (about 566 a run, three runs) would add about 5,200 and do not fit, so they run by
`make model` and `make tm-search` (section 2.1).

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
| `doc/` | Datasheet with its plots and their scripts (`plots/`), design review table, the design failures met and the layout picture |
| `tests/` | pytest tests of the measurements, the finger merge, the generated files, the logic bench's runner, the model bench and the flow's reports, with their cases and the planted faults |
