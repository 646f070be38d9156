# Fiedux

Fiedux is a 16-word by 16-bit true dual-port SRAM hard macro on IHP SG13G2. It is built from sg13_lv
devices for 1.08 to 1.32 V and -40 to 85 C, and runs at 250 MHz on both ports at once. Each port's columns are read by a double-tail sense amplifier with cross-
coupled PMOS control transistors (Mc1, Mc2), NMOS switches under the input pair (Msw1, Msw2) and a
5-bit signed tail-imbalance offset trim, decoded so that the step from code -1 to 0 switches one trim
unit on each side. Two neutralisers on sense enable return to the floating
bitlines the charge that the input pair's channel takes from them as the amplifier fires, so the
trim holds its step in a read's own input condition. The input pair's sources are pulled to VDD while
the amplifier is in reset, so that a decision leaves nothing behind for the next one. A production
test mode finds each amplifier's trim code by binary search at the test clock, with the bitlines
floating after precharge as in a read and one extra trim unit switched in to centre the search's
residual. Each block is a hand-written SPICE subcircuit, one a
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
on `signoff/colrd.toml`) on a clean clone of commit 249f12c with an empty HOME, on 2026-12-27. It
exited 0. `signoff/fiedux.toml` ended SIGNOFF OPEN, which is not a sign-off: only SIGNOFF PASS is
signed off, and OPEN means that every row that missed is listed, with its reason, in
`signoff/pending`. `signoff/colrd.toml`, the drawn column alone, ended SIGNOFF PASS. The four
planted faults (three in `signoff/fiedux.toml`, one in `signoff/colrd.toml`) were caught. The
commits after 249f12c change only documents and the pending list's reasons.

In every bench that holds colrd, colrd is simulated from the extraction of its drawing (capacitance
only, its fingers regrouped as the schematic's devices), and every other block from its SPICE
schematic, because no other block is drawn yet. The snm bench holds the bitcell alone, so its
figure is from the schematic. Worst is the worst corner or sample of the row.

| Row | Limit | Corners | View | Worst (where) and the other corners | Status |
|---|---|---|---|---|---|
| function (rw: wrong bits, 250 MHz) | 0 | tt ss ff fs sf | extracted colrd | 0 | met |
| function_all_rows (march: wrong bits) | 0 | tt | extracted colrd | 0 | met |
| read_access (access: clock to DOUT) | 3.5 ns max | tt ss ff fs sf | extracted colrd | 2.63 ns (ss); tt 1.66, ff 1.19, fs 2.13, sf 2.05 | met |
| bl_split (access: split at sense enable) | 100 mV min | ss | extracted colrd | 227 mV, one port reading the row; both ports reading one row not run | met |
| offset_trimmed (trim: 30 samples, both ports, other port firing and quiet) | +-4 mV | tt ss ff | extracted colrd | -2.72 mV (ss); tt -1.78 to +1.22, ss -2.72 to +1.59, ff -1.78 to +1.41 | met |
| trim_step (trimdac: largest step, both ports) | 3.0 mV max | tt ss ff fs sf | extracted colrd | 2.90 mV (ff, port B; port A 2.89); tt 2.67, ss 2.77, fs 2.40, sf 2.69 | met |
| trim_range_pos (trimdac: code +15) | 32 mV min | tt ss ff fs sf | extracted colrd | +33.0 mV (fs, port A) | met |
| trim_range_neg (trimdac: code -16) | -32 mV max | tt ss ff fs sf | extracted colrd | -35.5 mV (fs, port A) | met |
| read_snm (snm: mean minus 3 sigma, 30 samples) | 60 mV min | fs | schematic | 87.0 mV | met |
| array_leakage (leak: per bit, idle) | 1.5 nA max | ff | extracted colrd | 3.19 nA | pending, out of reach with the 8T cell |
| power (power: A writes, B reads) | 2.5 mW max | tt | extracted colrd | 3.21 mW, with the logic's five clock gates (section 2.3) | pending |
| test_mode (tm, the project's own row: wrong samples, CLKB at the read clock's 4.0 ns, with codes +15 and -16) | 0 | tt ss ff fs sf | extracted colrd | 0 | met |
| offset_tm_search (tm_column, the project's own row: 4 samples, both ports, searched by the logic at the 8.0 ns test clock, read from rest) | +-4 mV | ss | extracted colrd | +1.35 mV (ss sample 4); -0.97 to +1.35 | met |
| test_mode_residue (tm_residue, the project's own row: split at the pins carried into the next test-mode firing, codes stepped as a search steps them, nominal devices) | 0.3 mV max | ss sf | extracted colrd | 0.016 mV (ss); sf 0.012 | met |
| colrd_trim_step (colrd.toml: largest step, both ports) | 3.0 mV max | tt, ss wcs, ff bcs | extracted colrd | 2.94 mV (ff, port B); tt 2.73, ss 2.74 | met |
| model_agreement (model: model against transistors) | 10 % max | all, 2 samples | extracted colrd | not measured in CI; 5.40 % in make model on the column with bitline capacitors (section 2.1) | pending |
| logic_bench (logic: failed checks of 396) | 0 | tt | RTL and model | 0 | met |
| flow_slack_slow, flow_slack_fast (flow: worst slack, 5 % derate) | 0 ns min | tt | routed logic | +0.014 ns slow, +0.061 ns fast | met |
| flow_violations (flow: route and antenna) | 0 | tt | routed logic | 0 | met |
| cell_read_current (cellread, the project's own row: lower port) | 30 uA min | ss | schematic | 39.2 uA | met |
| offset_sigma_raw (stretch, trim at tt) | 8 mV max | tt | extracted colrd | 5.35 mV | met, stretch rows gate nothing |
| offset_sigma_raw_portb (stretch, trim at tt) | 8 mV max | tt | extracted colrd | 7.30 mV | met |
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

Four benches do not fit in CI's time (section 6) and run by make targets. `make carry` below ran
on commit ac5408b, the circuit before the input inverters of trim bits 3 and 4 were made smaller
(commit 1f40388, Fiedux Design Failures, section 38), and was not run again after that change. The
column search and `make tm-search` below ran on the current circuit at the 8.0 ns test clock.

`make carry` runs `carry/carry.toml`, the steps from trim code -1 to 0, +7 to +8 and -9 to -8 on both
ports over 30 mismatch samples at tt, ss and ff, against the specification's 3.0 mV for the largest
step (run of 2026-12-27 on commit ac5408b, extracted colrd). It failed: the decode leaves one unit a
side at the step from -1 to 0, whose spread fell to a sigma of 0.22 to 0.41 mV from 1.14 to 2.15 mV
with the undecoded trim, but the carries at +8 and -8 still switch 15 units a side, and the units are
not sized for matching there. `signoff/pending` lists it as carry-unit-matching. The table gives the
record, each line over 60 values (30 samples, two ports).

| Corner | Carry | Mean | Sigma | Largest | Smallest | Over 3.0 mV |
|---|---|---|---|---|---|---|
| tt | -1 to 0 | 2.33 mV | 0.27 mV | 3.38 mV | 1.87 mV | 1 |
| tt | +7 to +8 | 2.67 mV | 1.12 mV | 4.72 mV | 0.37 mV | 23 |
| tt | -9 to -8 | 2.64 mV | 0.88 mV | 4.61 mV | 0.67 mV | 20 |
| ss | -1 to 0 | 2.36 mV | 0.41 mV | 3.84 mV | 1.74 mV | 5 |
| ss | +7 to +8 | 2.82 mV | 1.64 mV | 5.81 mV | -0.68 mV | 27 |
| ss | -9 to -8 | 2.75 mV | 1.32 mV | 5.73 mV | -0.07 mV | 25 |
| ff | -1 to 0 | 2.56 mV | 0.22 mV | 3.43 mV | 2.15 mV | 1 |
| ff | +7 to +8 | 2.81 mV | 0.92 mV | 4.52 mV | 1.05 mV | 26 |
| ff | -9 to -8 | 2.83 mV | 0.70 mV | 4.33 mV | 1.27 mV | 27 |

`make tm-column` runs the column search of the tm_column bench at sf over four mismatch samples,
from `long/long.toml` (CI runs it at ss over four). At the 8.0 ns test clock the same bench ran at
ss and sf over eight samples each, `signoff sim signoff/fiedux.toml tm_column --corner ss,sf
--samples 8`, on the circuit and decks of commit faeca17, which commit 249f12c keeps byte for byte
(2026-12-27, extracted colrd): every one of the 32 amplifiers read from rest within -2.49 to +1.35
mV at ss and -2.50 to +1.19 mV at sf with its searched code held, against +-4 mV. Its samples 1 to 4
at sf gave -1.64 to +1.18 mV, the range that `make tm-column` printed on commit ac5408b at the 6.0
ns clock. The ss runs took 247 to 275 s each, with up to seven other runs beside them.

`make tm-search` runs the co-simulated test-mode search on the whole macro at tt, ss and ff from
`long/long.toml`. At the 8.0 ns test clock, on the circuit and decks of commit faeca17 (2026-12-27),
it passed every check at each corner (1,140 each), with the codes read back for amplifiers 15 and 31
at 0 and +1, the trim bench's nominal codes, in 2,283 core-seconds for the three runs, which ran
with nothing else beside them.

`make model` runs the model bench from the same configuration. It was last run on the column with
bitline capacitors (commit 80b308d) and not since, so its row stays on the pending list with those
figures: the model's access time lay within 3.6 to 5.4 % of the critical path's in nine runs,
against 10 %, and at ss sample 2 the die deck found no operating point. The ten runs took 3,520
core-seconds.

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
| ss | 1.078 V | 0.513 V | 565 mV |
| ff | 1.250 V | 0.627 V | 623 mV |
| fs | 1.066 V | 0.510 V | 556 mV |
| sf | 1.075 V | 0.525 V | 550 mV |

### 2.3 Power by Block

The power bench runs the macro on its own copy of the top level, in which each block group draws
from a supply of its own, and power_mw is their sum. The table gives each group's share in the
sign-off run of section 2 (tt, extracted colrd) beside the budget of the plan's 9.6 pJ a cycle and
the shares of the sign-off run at commit cefe0d1, the neutralised column before the reset devices
and the decoded trim.

| Group | Before, pJ a cycle | Now, pJ a cycle | Now, mW | Budget, pJ a cycle |
|---|---|---|---|---|
| Sense amplifiers with their trim drivers, decode and output buffers | 5.34 | 6.06 | 1.514 | 4.6 |
| ctrl, both ports | 2.97 | 3.06 | 0.764 | 2.0 |
| Bitlines, precharge and cells | 1.83 | 1.85 | 0.463 | 1.2 |
| Write drivers with their DIN registers | 1.10 | 1.09 | 0.273 | 1.0 |
| Output latches and DOUT loads | 0.52 | 0.52 | 0.130 | 0.5 |
| Decoders and wordlines | 0.19 | 0.19 | 0.048 | 0.2 |
| Trim logic clock gates | 0.07 | 0.07 | 0.019 | 0.1 |
| Total | 12.03 (3.01 mW) | 12.84 | 3.211 | 9.6 (2.4 mW) |

The row is not met. The amplifiers take 0.72 pJ a cycle more than before: the reset devices of sp
and sn, the tail halves' sp and sn nodes with their longer drawn wire (37.9 against 34.1 fF), and
the decode's wiring. The share of each was not measured apart. Sense enable's driver in ctrl
carries the reset devices' gates too. Fiedux Design Failures, section 33, records the four attempts
at the row and why the reading port's wordline stays on to the falling edge.

## 3. Crossings

The shortest bench of each block runs once at the crossings of the ranges that the locked corners
leave out, outside CI: `make crossings` runs `crossings/crossings.toml` with `--release`, so a missed
row fails the target. The figures below come from the commands of `make crossings` with two runs at
once on 2026-12-27 on commit ac5408b, with colrd as
extracted and access at reltol 1e-4. It ended SIGNOFF PASS, in 6,088 core-seconds with other runs
beside it.

| Crossing | Process, supply, temperature, wires | read_access | bl_split | Largest trim step, A / B | Range +15, A / B | Range -16, A / B | Cell margin |
|---|---|---|---|---|---|---|---|
| ss_1v08_85c | ss, 1.08 V, 85 C | 2.66 ns | 265 mV | 2.60 / 2.59 mV | +35.8 / +36.3 mV | -38.4 / -38.9 mV | 576 mV |
| ff_1v32_m40c | ff, 1.32 V, -40 C | 1.09 ns | 350 mV | 2.95 / 2.92 mV | +40.6 / +41.1 mV | -43.5 / -44.1 mV | 665 mV |
| ff_1v08_85c | ff, 1.08 V, 85 C | 1.66 ns | 304 mV | 2.42 / 2.42 mV | +33.5 / +33.9 mV | -35.9 / -36.4 mV | 543 mV |
| ss_bcs | ss, 1.08 V, -40 C, bcs | 2.63 ns | 247 mV | 2.62 / 2.65 mV | +36.4 / +37.0 mV | -39.0 / -39.7 mV | 565 mV |
| ff_wcs | ff, 1.32 V, 85 C, wcs | 1.19 ns | 365 mV | 2.89 / 2.93 mV | +40.2 / +40.7 mV | -43.1 / -43.6 mV | 627 mV |

The limits are the specification's: read_access at most 3.5 ns, bl_split at least 100 mV, the
largest step at most 3.0 mV and each range at least 32 mV. bl_split is the split with one port
reading the row; both ports reading one row were not run. The cell margin is the read cell's
lowest high node during the decision less the cell's trip point (section 2.2). The read SNM (mean
minus 3 sigma of 30 samples) is at least 70.0 mV at every crossing, its lowest at ff_wcs, against
60 mV. The step at the cold fast crossing is met by 1.8 %, and the smallest range, at the fast hot
crossing at low supply, by 4.6 %. These crossings ran on commit ac5408b and were not run again
after commit 1f40388 made the input inverters of trim bits 3 and 4 smaller; in the sign-off runs
that change moved the largest step at ff from 2.86 to 2.90 mV, so the cold fast crossing's margin
of 1.8 % is not confirmed on the current circuit.

## 4. Layout

The column periphery, colrd, is drawn by `spice/colrd_layout.py`, a klayout.db script that places
the kit's PCells one at a time with the sizes that it reads from the schematic. `make layout` writes
the GDS to `build/gds/`, and `make layout-png` draws the picture below. Neither is committed. The
table gives the drawn column's size beside the column pitch of the bitcell.

| Figure | Value |
|---|---|
| Drawn width | 30.00 um |
| Column pitch of the bitcell | 5.0 um |
| Height | 147.81 um |
| Area | 4,434 um2 |

The drawn column does not fit the bitcell's pitch yet. Fitting it waits for a drawn array, and
`signoff/pending` lists it. Port A's amplifier sits above port B's along the column, each symmetric
about the column's centre line, so each amplifier's two inputs see the other port alike. The input
pairs and Mc1/Mc2 are drawn common-centroid with dummies at the ends, each side's trim units are
interleaved in the rows of its tail half with every bit centred on the middle row, the reset devices
of sp and sn sit mirrored at the first stage's edge on their own source trunks, and the trim drivers
stand beside the first stage. The trim decode fills three pairs of rows between the first stage and
the tail halves: each unit group's inverter stands beside its decode gate, side n's on the right and
side p's mirrored on the left, and its units sit in the tail rows under the inverter's output trunk.
Every port is labelled on metal. The script stops with a message where the kit or one of its PCells
is missing.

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
(Fiedux Design Failures, section 18). The trim figures depend on it: on the per-finger netlist, with
the trimdac stimulus at fs, the range is +28.8 mV to code +15 and -30.9 mV to code -16 (port A,
commit ac5408b, a run by hand), against +32.9 and -35.2 mV on the regrouped netlist, so the trim
range on the per-finger netlist falls below the specification's 32 mV at fs.

The drawn wire on the nets that set the trim step and the power is given below, summed over every
capacitor of the extraction.

| Net | Drawn wire |
|---|---|
| bla, blba (port A, with its stubs) | 15.9, 16.2 fF |
| blb, blbb (port B) | 16.4, 16.1 fF |
| saea, saeb | 23.2, 23.3 fF |
| outpa, outna | 29.6, 29.5 fF |
| outpb, outnb | 11.8 fF |
| fn, fp of each amplifier | 18.7 fF |
| sp, sn of each amplifier | 37.9 fF |

Port B's bitlines run past port A's amplifier, so port A's bitlines carry screened open stubs on
Metal5 that bring port A's load near port B's (0.6 fF lower on bla than on blb, within 0.1 fF on the other
line), because the neutralised amplifier's step grows with its bitline load (Fiedux Design Failures,
section 32). The sense-enable trunks stay on Metal3 between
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
`make carry` runs the trim steps at the largest carries over mismatch (section 2.1). `make model` and
`make tm-search` run the two benches that CI's time does not hold (section 2.1), and `make plots`
runs the named runs of the datasheet's plots and draws them. The targets outside CI take
`JOBS=N` for the number of runs at once (2 by default).

## 6. Simulation Time

The generated decks (whole macro and access) run at reltol 1e-3, and the trim benches at the
configuration's 1e-4, each on one ngspice thread. The trim benches start each operating point with
gmin stepping (noopiter), because the plain Newton iterations always failed there. The table
gives each bench's runs and run time in the clean-clone `.ci/run` of section 2, at commit 249f12c,
with nothing else on the machine, together with the rw run at tt of the same run, the yardstick by
which runs on different machines compare. Run times are taken from the times of each run's files,
and each run is one single-threaded process, so they stand for its core-seconds, except the flow,
which runs on two threads and prints its own core-seconds.

| Configuration | Bench | Runs | Run time (s) |
|---|---|---|---|
| fiedux | rw | 6 | 3,804 (675 at tt) |
| fiedux | march | 1 | 1,983 |
| fiedux | access (8 cycles) | 5 | 2,379 |
| fiedux | trim | 90 | 5,631 |
| fiedux | trimdac | 5 | 2,382 |
| fiedux | tm | 5 | 1,653 |
| fiedux | tm_column | 4 | 1,322 |
| fiedux | tm_residue | 2 | 444 |
| fiedux | power, leak, snm, cellread | 33 | 499 |
| fiedux | flow (two threads) | 1 | 421 core-seconds |
| fiedux | logic | 1 | under 1 |
| colrd | trimdac | 3 | 1,149 |
| both | DRC, LVS, extraction and the four faults | | about 35 |

That run of `.ci/run` took 52 minutes 0 seconds on 8 cores and 21,577 core-seconds of CPU (user and
system time, as `/usr/bin/time` printed it), and the rows of the table add up to about 21,670. That
is more than the 14,000 core-seconds that a two-core machine allows and the 12,600 that CI aims at,
and CI's aim of 30 minutes is missed too. The rw run at tt took 675 s, against 1,041 s in the
clean-clone run at 1f40388 on the same circuit and 607 s in the run at cc89517. By that yardstick
this run went 1.54 times faster than the run at 1f40388, and that run's 31,505 core-seconds over
1.54 are about 20,430, so most of the difference between the two runs is the machine's; tm_residue
adds 444. `signoff/pending` keeps ci-time-aim open with these figures. The model bench (about 350
core-seconds a run, ten runs), the co-simulated test-mode search (about 760 a run, three runs), the
carry record and the crossings run outside CI, by `make model`, `make tm-search`, `make carry` and
`make crossings` (section 2.1).

## 7. Contents

| Folder | Contents |
|---|---|
| `spice/` | One block a file. `array.spice`, `fiedux.spice` and `critpath.spice` are typed out by `gen_array.py` and `gen_fiedux.py`. `colrd_layout.py` draws colrd, and `merge_fingers.py` merges the parallel fingers of its extracted netlist |
| `benches/` | ngspice decks. The whole-macro decks, `access.sp` and the column test-mode decks (`tm_column.sp`, `tm_residue.sp`) are typed out by `gen_benches.py`, the model bench's decks by `gen_model.py`, and `column_load.spice`, the trim benches' bitline load, by `spice/gen_array.py`. `logic/` holds the logic bench, `model_tb.sv` the model's side of the model bench and `tm_logic.sv` the co-simulation's wrapper of the logic |
| `rtl/` | The test-mode trim logic, synthesisable SystemVerilog |
| `model/` | The real-number SystemVerilog model of the macro |
| `flow/` | The trim logic's flow: the script, its configuration, constraints and flow steps |
| `fiedux/` | Measurements in Python (read SNM, wrong-bit count, the column search's thresholds, the test-mode residue, the logic bench's runner, the model bench) |
| `signoff/` | Sign-off configurations that CI runs (`fiedux.toml`, `colrd.toml`), the locked limits and the pending list |
| `long/` | Configuration of the benches too long for CI (`long.toml`), run by make targets |
| `crossings/` | Configuration of the crossings of the ranges, run outside CI |
| `carry/` | Configuration of the trim steps at the largest carries over mismatch, run outside CI |
| `doc/` | Datasheet with its plots and their scripts (`plots/`), design review table, the design failures met, the records of the leakage row's three attempts (`records/`) and the layout picture |
| `tests/` | pytest tests of the measurements, the finger merge, the generated files, the trim benches' sense-enable drive, the logic bench's runner, the model bench and the flow's reports, with their cases and the planted faults |
