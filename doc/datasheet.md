# Fiedux Datasheet

16-word by 16-bit true dual-port SRAM hard macro, IHP SG13G2

## 1. Description

Fiedux is a 256-bit SRAM with two fully independent read-write ports, built from sg13_lv devices for
1.08 to 1.32 V and -40 to 85 C. Both ports run at 250 MHz at once. The array holds 16 rows of 16
8T dual-port cells, and every column has one double-tail sense amplifier for each port, with
cross-coupled PMOS control transistors (Mc1, Mc2), NMOS switches under the input pair (Msw1,
Msw2), neutralisers on sense enable that return the input pair's drag on the floating bitlines,
reset devices that pull the input pair's sources to VDD while sense enable is low, and a 5-bit
signed tail-imbalance trim. The trim code is decoded in each amplifier so that the step from code
-1 to 0 switches one trim unit on each side. A production test mode finds the 32 trim codes by a
binary search on chip and keeps them in a 160-bit register, which the tester reads out and reloads
through port B. VDDARRAY, which supplies the cells and the bitline precharge, is driven at the VDD
level.

Every figure in this datasheet names the run that made it and whether it comes from the model,
from the schematic or from the extracted layout of the column periphery (colrd). The extracted colrd
is Magic's netlist of the drawing with the fingers of each device regrouped as the schematic's
device and every capacitor kept, and it is simulated in that form. Only colrd is drawn, so the
other blocks are simulated from their schematics in every run.

## 2. Pins

The macro has the pins below. Both ports are alike.

| Pin | Direction | Function |
|---|---|---|
| CLKA, CLKB | in | Port clock, rising-edge active, 250 MHz at 50 % duty |
| ENA, ENB | in | Port enable. When low, no wordline rises and no amplifier fires |
| WEA, WEB | in | Write when high, read when low |
| ADDRA[3:0], ADDRB[3:0] | in | Row address |
| DINA[15:0], DINB[15:0] | in | Write data |
| DOUTA[15:0], DOUTB[15:0] | out | Read data, held until the port's next read |
| TM | in | Production test mode (section 4) |
| RSTN | in | Clears the trim register to code 0 when low, asynchronously |
| VDD | supply | Periphery |
| VDDARRAY | supply | Bitcells and bitline precharge, driven at the VDD level |
| VSS | supply | Ground |

## 3. Operation and Timing

ADDR, EN, WE and DIN are taken by positive-edge registers. A read returns the addressed word on
DOUT within the access time after the rising edge, and DOUT then holds until the port's next read.
A write stores DIN at the addressed row. Both ports may access any rows in the same cycle. A read
of the row that the other port writes in the same cycle returns undefined data in that cycle, and
the written data from the next cycle on.

The timing below is the specification's, with the figures of the clean-clone sign-off run at
commit 249f12c (extracted colrd, every corner).

| Parameter | Min | Max | Figure (run, view) |
|---|---|---|---|
| Clock period, both ports | 4.0 ns | | rw passes at every corner, and at 3.03 ns at tt (sign-off run, extracted colrd) |
| Setup of ADDR, EN, WE, DIN before CLK | 0.2 ns | | design budget |
| Hold of ADDR, EN, WE, DIN after CLK | 0.1 ns | | design budget |
| Read access, CLK to DOUT into 20 fF | | 3.5 ns | 2.63 ns at ss; tt 1.66, ff 1.19, fs 2.13, sf 2.05 (access, extracted colrd) |
| Bitline split at sense enable, ss | 100 mV | | 227 mV, one port reading the row; both ports reading one row not run (access, extracted colrd) |

## 4. Test Mode

### 4.1 Sequence

With TM high, both ports keep their wordlines low and their write drivers off, so the array is
never touched, and all 32 amplifiers fire on every rising edge of CLKB whatever ENA, ENB, WEA and
WEB are. Port B's pins then become the port of the trim register. The tester runs the sequence
below.

1. Hold RSTN low with TM low, then release it at least one CLKB cycle before TM rises. RSTN clears
   every code to 0 and stops a search.
2. Raise TM while CLKB is low, and clock CLKB with the test-mode period of section 4.2. TM must
   change only while CLKB is low, because it enables the logic's clock gates.
3. Write with ADDRB = 15 to start the search. The codes are final 11 CLKB cycles after the rising
   edge that takes the start write, and writes or a second start during the search are ignored.
4. Read words 0 to 9 (a read with ADDRB = 0 to 9). Each word appears on DOUTB within the read
   access time of the same cycle.
5. To load codes, write words 0 to 9 (a write with ADDRB = 0 to 9).
6. Lower TM. The register holds its codes, and no register of the logic toggles with TM low.

### 4.2 Search and Clock

The search is a 5-step successive approximation on all 32 amplifiers at once, in offset binary
(code + 16), so that its first trial is code 0. Each trial takes two CLKB cycles. Its code is
applied after a falling edge, the amplifiers fire on it at the next rising edge, and the logic takes
the 32 decisions from the output latches at the rising edge after that. The search therefore lasts
11 CLKB cycles from the start edge. The logic bench checks that length.

At ss an amplifier near its threshold needs about 3.4 ns after the rising edge to decide, so the
test mode needs a longer CLKB high phase than the 250 MHz of normal operation.

The amplifiers fire on every CLKB cycle in TM, so each trial decides right after the last one, with
only the low phase between them, and the low phase must bring the first stage and the bitlines back
to rest. Sense enable falls about 0.75 ns after CLKB at ss (t_sae_fall, section 6), and the reset
and precharge have the rest of the low phase. The tm_residue bench fires one column's amplifiers on
nominal devices with the codes stepped as a search steps them, and prints the bitline split at the
amplifier pins at each sense enable less the split of a firing from rest. At this clock it prints
0.016 mV at ss and 0.012 mV at sf (clean-clone sign-off run at commit 249f12c, extracted colrd),
against its row's 0.3 mV, a tenth of the trim step; with a 2.0 ns low phase (commit 05538d8) it printed
1.16 mV at ss.

The tm_column bench runs the logic's search on one column at this clock and then reads each held
code's threshold from rest with TM low. In `signoff sim signoff/fiedux.toml tm_column --corner ss,sf
--samples 8` on the circuit and decks of commit faeca17 (extracted colrd) every amplifier of eight
mismatch samples lies within -2.49 to +1.35 mV at ss and -2.50 to +1.19 mV at sf, against +-4 mV.

| Test-mode CLKB | Value |
|---|---|
| Period | 8.0 ns min |
| High time | 4.0 ns min |
| Low time | 4.0 ns min |
| Search length | 11 cycles |

### 4.3 Register Map

The code of amplifier k, with k = column + 16 x port (port A = 0, port B = 1), sits in bits 5k to
5k + 4 of the 160-bit register, in two's complement. Word w is bits 16w to 16w + 15. The table
gives the words.

| Word (ADDRB) | Register bits | Holds |
|---|---|---|
| 0 | 15:0 | A0 to A2, and bit 0 of A3 |
| 1 | 31:16 | bits 1 to 4 of A3, A4 to A5, and bits 0 and 1 of A6 |
| 2 | 47:32 | bits 2 to 4 of A6, A7 and A8, and bits 0 to 2 of A9 |
| 3 | 63:48 | bits 3 and 4 of A9, A10 and A11, and bits 0 to 3 of A12 |
| 4 | 79:64 | bit 4 of A12, A13, A14 and A15 |
| 5 to 9 | 159:80 | port B, in the same order (word w + 5 as word w) |

| Port B pins in TM | Function |
|---|---|
| Write with ADDRB = 0 to 9 | Loads DINB into word ADDRB |
| Read with ADDRB = 0 to 9 | Shows word ADDRB on DOUTB |
| Write with ADDRB = 15 | Starts the search |

### 4.4 Logic

The test-mode logic is synthesisable SystemVerilog (`rtl/trim_logic.sv`). Its clock is CLKB through
kit clock-gate cells (sg13g2_lgcp_1) enabled by TM: one for the main tree and four that clock the
22 registers of port B's pins directly, each pin through a kit delay cell of its own, so that the
pins keep the macro's setup and hold budgets with a propagated clock. Outside TM only these five
cells toggle. The code register changes only after a falling edge, while the amplifiers are in
reset. The trim word and its select follow the read address taken at the rising edge.

The logic was taken through the kit's stock OpenROAD flow (`flow/run.py`, the flow bench of the
sign-off) with the constraints of the table below. Pin inputs are timed from the CLKB pin. The
flow's clock has the test clock's 4.0 ns high phase and a low phase 2.0 ns shorter; with every
delay counted from the edges as the table gives, a longer low phase only lengthens the paths that
start or end at a falling edge, so its slack holds at the 8.0 ns test clock.
The routed result of the flow bench, timed again by `flow/sta.tcl` with the period set to 8.0 ns (a
run by hand on the flow bench's result), has the same worst slacks: +0.021 ns setup and +0.014 ns
hold at the slow corner, +0.127 and +0.061 ns at the fast corner, because the worst paths are the
pin paths, whose window is counted from the next rising edge.

| Constraint | Value |
|---|---|
| CLKB | 6.0 ns, high 4.0 ns, propagated (the low phase 2.0 ns shorter than the minimum test clock's) |
| Port B pins, min and max input delay | 0.1 ns, and 0.2 ns before the next rising edge |
| Decisions, min and max input delay | 0.5 ns and 3.4 ns |
| Code outputs, output delay | 0.2 ns before the next rising edge |
| Trim word and select | valid 3.0 ns after the rising edge |
| Derate | 5 %, early and late |
| RSTN | asynchronous, released with TM low |

The routed result, from `signoff sim signoff/fiedux.toml flow` on the committed flow, is given below.

| Figure | Value |
|---|---|
| Cells | 2,057 |
| Cell area | 27,526 um2 |
| Worst slack, slow corner | +0.014 ns |
| Worst slack, fast corner | +0.061 ns |
| Route and antenna violations | 0 |
| Trim word after CLKB, slow corner | 2.845 ns |

The logic bench (`python3 -m fiedux.logic`) runs 396 self-checks in Icarus around the model: searches
whose offsets need codes -16, -1, 0, +1 and +15, late decisions, ENA and ENB low and writes asked
during a search, readout and reload of the ten words, no register change with TM low, and a reset
test that fails on any unknown output. All pass.

## 5. Electrical Characteristics

The table gives each row of the specification at each corner of the clean-clone sign-off run at
commit 249f12c (`.ci/run`, extracted colrd, every other block from its schematic). The corners are
tt (1.2 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V, 85 C), fs and sf (1.08 V, 85 C).

| Parameter | Limit | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|---|
| Read access (ns) | 3.5 max | 1.66 | 2.63 | 1.19 | 2.13 | 2.05 |
| Largest trim step (mV) | 3.0 max | 2.67 | 2.77 | 2.90 | 2.40 | 2.69 |
| Trimmed offset, worst of 30 samples (mV) | +-4 | -1.78 | -2.72 | -1.78 | not run | not run |
| Test mode, wrong samples | 0 | 0 | 0 | 0 | 0 | 0 |
| Function at 250 MHz, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 |

The other rows are given at the corner that the specification names.

| Parameter | Limit | Figure | Corner | Run, view |
|---|---|---|---|---|
| Bitline split at sense enable | 100 mV min | 227 mV, one port reading the row; both ports reading one row not run | ss | access, extracted colrd |
| Read SNM, mean less 3 sigma of 30 samples | 60 mV min | 87.0 mV | fs | snm, schematic |
| Trim range, code +15 | +32 mV min | +33.0 mV | fs, port A | trimdac, extracted colrd |
| Trim range, code -16 | -32 mV max | -35.5 mV | fs, port A | trimdac, extracted colrd |
| Array leakage per bit | 1.5 nA max | 3.19 nA (not met) | ff | leak, extracted colrd |
| Power, A writes while B reads | 2.5 mW max | 3.21 mW (not met) | tt | power with the logic's clock gates, extracted colrd |
| Cell read current, lower port (the project's own row) | 30 uA min | 39.2 uA | ss | cellread, schematic |

The plots below are drawn by the scripts in `doc/plots/` from the named runs of `make plots`
(trimdac at tt, ss and ff, trim at tt with 30 mismatch samples, and access at ss, run again with a
raw file), all with colrd as extracted, run on 2026-12-27 on commit ac5408b, before the input
inverters of trim bits 3 and 4 were made smaller (not run again since). Each
plot's title names its run.

![trim transfer](trim_transfer.png)

![offset before and after trim](offsets.png)

![read waveform](read_waveform.png)

## 6. Model

`model/fiedux.sv` is a real-number SystemVerilog model of the macro. It stores the data, runs the
test-mode logic itself, and times each read as the sum of its blocks' delays:

t_access = t_clk_sae + t_resolve(v) + t_out, with t_resolve(v) = t_100 + tau ln(100 mV / |v|),

where v is the bitline split less the column's threshold, offset + step x code. The bit read is the
sign of v, and an amplifier that has not decided when sense enable falls (t_sae_fall after the
falling clock edge) leaves its latch as it was. In TM the split is 0, so an amplifier's decision is
the sign of its threshold. The parameters come from a text file (`+fiedux_params=PATH`, one
`name value` a line) that the model bench writes from its characterisation of the blocks at its
corner, and a missing or garbled file stops the model.

The model bench (`python3 -m fiedux.model`, run by `make model`) characterises one die in three
decks: the die deck (ctrl, row 15 and the 16 extracted columns with their output latches, whose 32
thresholds it finds by a bisection in one transient), the step deck (one column's threshold at
codes -6 and +6) and then the critical-path netlist on one read cycle, which it also runs through the
model in Icarus. The table gives its run at every corner with two mismatch samples.

The columns give, per port (A / B), clock to sense enable, clock fall to sense-enable fall, the
resolution fit of port A (t_100 / tau), the latch, selector and driver, the read split at sense
enable, the trim step, and the reads of port A and port B (model / transistors), all in ns or mV,
from `make model` (long/long.toml, extracted colrd, every other block from its schematic) on the
column with bitline capacitors at commit 80b308d. The model bench was not run on the column of
this datasheet's other sections.

| Corner | Sample | t_clk_sae (ns) | t_sae_fall (ns) | t_100 / tau (ns) | t_out (ns) | Split (mV) | Step (mV) | Reads A, B (ns) | Error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.88 / 0.88 | 0.46 / 0.46 | 0.54 / 0.075 | 0.27 / 0.26 | 224 / 192 | 2.40 / 2.22 | 1.634 / 1.632, 1.611 / 1.549 | 4.03 |
| tt | 2 | 0.89 / 0.89 | 0.46 / 0.46 | 0.54 / 0.073 | 0.27 / 0.26 | 207 / 231 | 2.22 / 2.21 | 1.648 / 1.608, 1.615 / 1.559 | 3.62 |
| ss | 1 | 1.38 / 1.42 | 0.74 / 0.76 | 0.87 / 0.072 | 0.42 / 0.40 | 162 / 169 | 2.33 / 2.18 | 2.632 / 2.626, 2.624 / 2.494 | 5.23 |
| ss | 2 | | | | | | | | no operating point |
| ff | 1 | 0.65 / 0.66 | 0.32 / 0.32 | 0.36 / 0.041 | 0.19 / 0.19 | 255 / 268 | 2.74 / 2.48 | 1.164 / 1.164, 1.160 / 1.101 | 5.40 |
| ff | 2 | 0.66 / 0.66 | 0.32 / 0.32 | 0.36 / 0.038 | 0.20 / 0.19 | 245 / 272 | 2.59 / 2.64 | 1.176 / 1.147, 1.150 / 1.107 | 3.90 |
| fs | 1 | 1.14 / 1.16 | 0.59 / 0.60 | 0.74 / 0.136 | 0.34 / 0.33 | 225 / 233 | 2.36 / 2.25 | 2.100 / 2.097, 2.093 / 1.989 | 5.22 |
| fs | 2 | 1.16 / 1.16 | 0.60 / 0.60 | 0.72 / 0.122 | 0.34 / 0.33 | 214 / 239 | 2.36 / 2.22 | 2.122 / 2.069, 2.088 / 2.005 | 4.16 |
| sf | 1 | 1.07 / 1.11 | 0.58 / 0.59 | 0.62 / 0.053 | 0.34 / 0.33 | 103 / 170 | 2.25 / 2.08 | 2.025 / 2.034, 2.025 / 1.927 | 5.11 |
| sf | 2 | 1.12 / 1.12 | 0.58 / 0.59 | 0.63 / 0.042 | 0.34 / 0.33 | 154 / 169 | 2.10 / 2.22 | 2.076 / 1.998, 2.038 / 1.943 | 4.88 |

The model is within 5.4 % of the transistors in every run that gave a figure, against the
specification's 10 %. It reads port B 0.04 to 0.13 ns later than the transistors at every corner,
and the cause is not found. At ss sample 2 the die deck found no operating point, so that run gave
no figure. The ten runs took 3,520 core-seconds, which CI's time does not hold, so the row stays on
the pending list until a cheaper bench runs in CI. The die deck's thresholds are within about
2.7 mV. The split is the mean over row 15, and its lowest value (103 mV, port A at sf sample 1)
was not looked into.

## 7. Layout

colrd is drawn by a script with the kit's PCells (30.00 by 147.81 um) and passes the kit's DRC deck
and LVS in the sign-off run. Port A's bitlines carry screened open stubs, so that both ports'
bitlines carry about the same drawn load (15.9 to 16.4 fF). The rest of the macro is not drawn.

![colrd layout](colrd_layout.png)

## 8. Known Limits

The table lists every row or part that is not met, with its reason.

| Item | Figure | Reason |
|---|---|---|
| Power, A writes while B reads | 3.21 mW at tt against 2.5 mW | The double-tail amplifier's switched capacitance with Mc1 and Mc2 at their area, its drawn wiring, sense enable and the bitlines take more than the budget; four attempts are recorded |
| Array leakage per bit | 3.19 nA at ff against 1.5 nA | Two minimum access devices and a minimum pull-down of an 8T sg13_lv cell already pass 1.77 nA at ff, 85 C, and neither a narrower nor a longer device leaks less; the neutralisers add about 0.36 nA of gate current |
| Trim step at the largest carries over mismatch | 20 to 27 of 60 steps over 3.0 mV at +7 to +8 and -9 to -8, and 1 to 5 of 60 at -1 to 0, at tt, ss and ff | The units are single 0.15/0.13 um devices, and the carries at +8 and -8 switch 15 of them a side (make carry, outside CI) |
| Trim range on the per-finger netlist | +28.8 and -30.9 mV at fs against 32 mV | Every trim figure comes from the extraction with its fingers regrouped, which gives a many-finger device less gate charge (a run by hand of trimdac on Magic's per-finger netlist) |
| Column pitch | 30.00 um against the cell's 5.0 um | The array is not drawn |
| Model agreement | met in 9 of 10 runs outside CI, on the column with bitline capacitors | A model run takes 320 to 400 core-seconds, and CI's time does not hold its ten runs; not run since |
| Test-mode search with the logic on the whole macro | met at tt, ss and ff outside CI (make tm-search, 8.0 ns test clock) | A run takes about 760 core-seconds, so CI runs the logic's search on one column (tm_column) and its tm bench drives the macro's trim inputs from bench buffers |
| Trim logic's code outputs | no minimum delay set | The flow does not yet check that a code changes only after sense enable has fallen |
| DOUT at power-up | undefined | The output latches are set only by a port's amplifiers, so DOUT is defined from a port's first read or, in TM, from the first CLKB cycle |

The pending list of the project (`signoff/pending`) holds each of these with its figures.
