# Fiedux Design Failures

Each entry is a failure met while the blocks were designed, with its cause and the fix. Figures are
from schematic simulations at the corner named, unless an entry says otherwise.

## 1. Devices Written as MOSFET Cards

The kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits around the PSP model, so ngspice stopped with
"could not find a valid modelname" on lines that began with M. Every device is now an X instance.

## 2. Bitcell Leakage and the 8T Cell

A first 8T cell with a pull-down four times the access device leaked 2.4 nA a cell at ff, 1.32 V,
85 C. An sg13_lv NMOS of minimum size passes 0.53 nA off there, and neither a narrower nor a longer
device leaks less (0.2 um long: 1.6 nA, 0.5 um: 5.5 nA), because of the narrow-width and reverse
short-channel effects. A cell with every NMOS replaced by a series pair (14 devices) met the limit
at 0.87 nA, but it is not the 8T cell that the specification asks for, and it made a whole-macro
cycle about twice as slow. The cell was returned to eight devices. Its leakage is listed in section 9.

## 3. Read SNM of the 8T Cell

With a 0.40 um pull-down the read SNM at fs, 1.08 V, 85 C was 43 mV (mean minus 3 sigma of 30
samples) against 60 mV. A 0.60 um pull-down gives 78 mV, and 0.80 um gives 104 mV. The 0.60 um
device was kept, because the pull-down's off current grows with its width above 0.3 um.

The crossings of the ranges (section 16) then found 57.75 mV at ff, 1.32 V, 85 C with wcs wires,
where the strong access devices load the low node more than at fs. A scratch run of the snm bench
there gave 70.0 mV with a 0.66 um pull-down and 79.7 mV with 0.72 um. The pull-down is now 0.66 um.

## 4. Control Timing of the First Cut

The first ctrl put the wordline at 0.72 ns and sense enable at 1.57 ns at tt, from a weak clock
buffer, single gates on large loads and a six-stage chain of 0.5 um devices. The drivers were
resized and the chain shortened, giving 0.60 ns and 0.80 ns. Tuning the wordline-enable delay then
overshot twice: a 0.25 um last stage left 100 ps of margin, and an upsized one let wle rise before
the old predecoded line fell at ff. Two 0.18 um middle stages give 31 ps at ff.

## 5. Sense-Amplifier Trim, First Cut

Three arrangements of the tail-imbalance trim were tried on the first-cut amplifier.

| Attempt | Arrangement | Result |
|---|---|---|
| 1 | Triode halves in series above a common tail | Tail nodes float near vdd minus Vth in reset and the gain collapses. Step +19 mV at tt, -7.9 mV at ss (sign flips), ff did not resolve |
| 2 | Each tail half to ground | The first stage resolved inverted at every size tried |
| 3 | Units in parallel with Msw1 and Msw2 above a clocked tail | Step 37 to 42 mV (tt, ss, ff), corner spread 1.14, untrimmed sigma 22 to 31 mV |

In attempt 3 the switches' gates (fn, fp) collapse during the decision, so the units carry a large
share of the current at the critical moment and the first stage's feedback amplifies both the trim
and every mismatch in the tail. Unequal trim-bit drivers also kicked the unit gates at sense enable
and gave 40 mV at code 0, which weight-scaled local inverters and a dummy unit removed. A weak Mc
(1 um or less) let the cross-gated switches win once the inputs left saturation, so the first stage
settled the wrong way. Section 7 has the arrangement that followed.

## 6. Trim Bench Window

The first trimdac runs at ss and ff searched a window of +-100 mV and the thresholds clamped at its
edge, so the range rows seemed met and the mean step was an artefact. The bench now fails when a
threshold reaches the window's edge.

## 7. Sense-Amplifier Trim, Second Cut

Static tail halves (Mh_p, Mh_n, gates at vdd) now carry the current that the trim unbalances, so the
unbalanced conductance no longer collapses when Msw opens. Four attempts led there.

| Attempt | Arrangement | Result |
|---|---|---|
| 4 | Halves below Msw | Decisions inverted and the search hit its window. fn and fp settle near 0.55 V, Msw then drops about 0.5 V and the pair falls into triode, so the halves carry about 2 mV |
| 5 | Halves beside Msw, 1 um tail | Mean step 2.57 mV at tt, but 4.57 mV at ss and 1.27 mV at ff (spread 3.6), because the tail limited the current and the pair sat in triode at the decision |
| 6 | 8 um tail in triode, 8 um Mc | Spread 1.14, step max 3.15 mV at ss |
| 7 | Weight-scaled trim drivers, 12 um Mc | Spread 1.16, carry -1 to 0 of 3.08 mV at ss, because one multi-finger device a bit did not scale like single units |

The kept design uses 62 single 0.15/0.13 um units and drives every bit with 0.15 um of NMOS per unit.
Bit 1 had been driven like bit 0, which made odd and even steps differ by about 18%. trimdac then
meets its rows at all five corners (the trimdac figures in the README's results table).

## 8. Whole-Macro Simulation Time

A whole-macro cycle first took about 350 s of one thread. ngspice's default sparse solver spent the
time on the matrix of this netlist; with KLU the same cycle takes about 36 s (4 ns from 2 ns to
6.5 ns: 694 time points, 86 s of transient after a 74 s operating point). KLU is now set in the
sign-off configuration's options.

With eight runs sharing the machine, the march (34 cycles) then took 3,082 s and the power bench
(6 cycles) 511 s, about 80 s a cycle, so a whole sign-off run would have passed 45 minutes. The
whole-macro decks (rw, march, tm, power, leak) now set reltol to 1e-3, the simulator's default: the
power bench at tt then took 236 s and printed 1.781 mW in place of 1.775 mW. access, trim, trimdac
and snm keep 1e-4.

## 9. Unpowered Periphery in the Whole Macro

The first whole-macro runs returned 0.24 V on every DOUT, and I(VDD) was exactly zero. ngspice's
parameter substitution had turned the fiedux port vdd, which stood last in a port list of about 290
pins, into a node literally named {vdd}, because the corner's parameter has the same name. A
subcircuit with 100 ports ahead of vdd showed the same. The supplies are now the first three ports
of fiedux and critpath.

## 10. Array Leakage of the 8T Cell

The leak bench at ff, 1.32 V, 85 C prints 2.65 nA a bit against the limit of 1.5 nA (`signoff sim
signoff/fiedux.toml leak --corner ff`, schematic, mean I(VDDARRAY) / 256 from 190 to 200 ns after
a start from initial conditions; 2.56 nA from 40 to 50 ns). Three cells were tried, and a fourth
size was checked on one cell with its four bitlines held at 1.32 V and both wordlines low (an
ngspice transient of 50 ns at ff, 85 C, the current averaged over the last 10 ns; not a sign-off
bench).

| Attempt | Cell | One cell at ff, 85 C | Result |
|---|---|---|---|
| 1 | Pull-down 0.60 um, access 0.15 um, pull-up 0.15/0.40 um (the cell kept) | 2.44 nA | Read SNM 78 mV; leak bench 2.65 nA a bit |
| 2 | Pull-down 0.40 um | 2.01 nA | Read SNM 43 mV at fs, against 60 mV |
| 3 | Every NMOS at the minimum 0.15 um | 1.77 nA | Over the limit before any read margin is counted |
| 4 | Attempt 1 with a 1.0 um pull-up | 2.36 nA | The pull-up is not the cause |

In every attempt the two access devices on the low side each pass 0.53 nA from their precharged
bitlines, so the access devices and the pull-down alone pass more than 1.5 nA at the minimum size.
An sg13_lv NMOS leaks no less when narrower or longer (section 2). The limit therefore needs a
device or a bias that this cell doesn't have (stacked access devices, a lower bitline level at idle,
or an underdriven wordline), and each of those changes the cell or the idle state that the
specification names. The row stays open in the pending list with its best figure, 2.65 nA.

## 11. Trimmed Offset

Attempt 1 is the amplifier with the sp-sn short of section 12, 12/0.13 um Mc and 47-finger tail
halves. The trim bench with 30 mismatch samples (`signoff sim signoff/fiedux.toml trim --corner C`,
schematic) printed these figures against +-4 mV:

| Corner | Raw sigma, port A | Raw sigma, port B | Worst trimmed | Values outside +-4 mV |
|---|---|---|---|---|
| tt | 10.1 mV | 12.7 mV | -4.87 mV | 5 of 60 |
| ss | 6.9 mV | 8.1 mV | -5.97 mV | 7 of 60 |
| ff | 15.1 mV | 19.4 mV | -9.56 mV | 11 of 60 |

Two causes were found.

1. The raw offset passes the trim range in some samples: -43.9 mV on port B in sample 6 at ff,
   where code +15 reaches +36.1 mV only. Runs at tt with mismatch on one group of devices at a time
   (the kit's mm_ok switch on every other device, threshold bisected with the bitlines driven
   directly, eight seeds, a scratch deck; not a sign-off bench) give these sigmas: Mc1/Mc2 14.6 mV,
   input pair 6.3 mV, tail halves and trim units 2.4 mV, Msw1/Msw2 1.1 mV, second stage 0.8 mV, all
   devices 15.2 mV. The 0.13 um Mc devices carry the kit's length mismatch, which does not shrink
   with area.
2. The search holds both bitlines at precharge with the equalizer on, while the threshold is
   measured with each bitline fed through 1 kOhm and 25 fF. In sample 1 at ff (before the sp-sn
   short of section 12), port B at its found code read -4.57 mV through 1 kOhm and -2.08 mV with
   the bitlines driven directly, with the precharge released or held alike. The residual of the
   search is one step or less, as planned; the rest is kickback: as fn and fp part, their swing
   couples through the input pair's gate-drain capacitance into bitlines that have a source
   impedance in a read and none in the search. It changes sign from sample to sample, up to about
   3 mV. Where the offset comes from Mc rather than the pair, the pair's drains part at the
   threshold, so the first cause feeds the second.

Attempt 2 lengthened Mc1/Mc2 from 12/0.13 um to 18/0.2 um (a scratch sweep with eight seeds gave
about 8 mV from Mc at 0.2 um and 6.6 mV at 24/0.26 um), and the tail halves went from 47 to 42
fingers to give back the step that the longer Mc took. With 47 fingers, the trim bench at tt then
printed a raw sigma of 8.8 mV (port A) and 10.5 mV (port B), and trimmed offsets from -6.56 to
+4.06 mV with 3 of 60 outside. Mc still sets about as much offset as the pair, and the kickback share
remains. With 42 fingers, the sign-off run named in the README printed raw sigmas of 8.85 mV (tt),
6.85 mV (ss) and 11.8 mV (ff) on port A, every raw offset inside the trim range, and trimmed offsets
from -5.53 to +4.87 mV at tt, -7.14 to +3.85 mV at ss and -7.73 to +6.12 mV at ff (6, 5 and 7 of 60
outside). The search then moved to a read's own input condition, where the row was met (section
13).

## 12. Trim Code Changed in Reset

The tm bench at tt (`signoff sim signoff/fiedux.toml tm --corner tt`, schematic) counted 28 wrong
bits: in the cycle after the code went from +15 to -16, port A's amplifiers in columns 1 to 14 still
decided as on the old code, while port B and the edge columns were right. In reset the tail nodes sp
and sn of the amplifier float, held only by the input pair as source followers, and the trim units'
gates couple into them when the code changes. A one-column transient at tt with the code changed in
reset left sp 76 mV above sn at sense enable. The search changes the code in every trial, so this
would also have misled it. A 0.3 um PMOS now shorts sp and sn while sae is low, which leaves 0.4 mV
in the same transient.

The short cost trim range: trimdac at ff then printed +31.5 mV at code +15, against 32 mV, because
sp and sn no longer started apart by the trim. A gate that released the short 100 ps before sae
(a one-column scratch deck at ff) gave the same loss, so it is not the overlap with sense enable.
The tail halves went from 50 to 47 fingers, and later to 42 with the longer Mc of section 11;
trimdac then met its rows at all five corners (ff +35.8 mV, ss largest step 2.78 mV).

## 13. Trim in a Read's Input Condition

The trim benches now measure each threshold, and the search now runs, with both bitlines floating
on the column's load after precharge and equalize release, as in a read. The amplifier of
section 11 (4/0.5 um input pair, 18/0.2 um Mc, 42-finger tail halves) lost most of its trim there:
trimdac at tt printed a 0.93 mV step and a range of about +-15 mV, 0.37 of the figures with the
inputs driven. As the first stage fires, the input pair's channel charge drags each floating
bitline by an amount that follows that side's current, so the current imbalance that the trim sets
moves the bitlines against its own shift. On the trim bench at tt the raw sigma fell to 7.4 mV, and
at ff port B of sample 6 read +19.9 mV raw and 4.6 mV trimmed, outside the window. Four attempts
followed (trimdac at every corner and trim with 30 samples, schematic).

| Attempt | Change | Result |
|---|---|---|
| 1 | Fewer tail-half fingers (scratch decks) | Step restored, but the end steps grew to 1.6 to 1.7 times the centre step and the spread over the corners to 1.28 |
| 2 | Input pair 8/0.3 um in 8 fingers, 20 fF thin-oxide capacitor on each bitline, 49 fingers | Largest step 3.06 mV at ff against 3.0; every other trimdac row met; trimmed offset -1.48 to +1.64 mV at tt and -1.59 to +1.41 mV at ss and ff |
| 3 | Thick-oxide 20 fF capacitors (section 14), six-track array (section 17), 49 or 51 fingers | 49: largest step 3.04 mV at ff. 51: range +31.0 mV at ss and +31.1 mV at sf against 32 |
| 4 | 40 fF thick-oxide capacitors, 59 fingers | Every trimdac row met at five corners (largest step 2.95 mV at ff, smallest range +32.85 mV at sf) |

Without a capacitor the pair alone cannot hold the window, because the drag on a bare bitline is
larger at ss and sf than at ff, and the ratio of the largest step at ff to the range at sf stays
above the 3.0 to 32 mV that the two rows allow. The ratio was 0.092 with 20 fF and is 0.090 with
40 fF, so attempt 4 meets both rows with 1.8 % and 2.7 % to spare. The larger bitline load lowers
the split at sense enable and slows the read (section 20 gives the access figures on the drawn
column).

On the drawn column (section 18) the trim bench met the row at tt and ff, but at ss 3 of 120
values fell outside +-4 mV: port B of sample 18 read -8.48 mV at code -1 from a raw offset of
+0.94 mV, and port A of sample 9 read +4.34 mV with port B quiet against +0.65 mV with it firing.
Neither the search's residual nor the half-step unit explains a shift that large.

With port B's capacitors resized (section 18) the trim bench at ss still put 2 of 120 values
outside, both on port A of sample 18 (-4.70 mV with port B firing, -4.58 mV with it quiet, code -5
from a raw +11.45 mV). Printing every trial's decision for that sample showed the cause. At 1.9 ns,
1.1 ns after sense enable, the outputs were within 25 mV of each other for every input between 0
and about -7 mV, and in that zone their difference did not fall steadily with the input, so both
the search and the threshold bisection settled on points inside it. Read at 2.9 ns, the same sample
gave -0.85 mV and -0.66 mV. The trim bench now reads each decision 2.1 ns after sense enable, and at
ss the row is met on all 120 values (-1.78 to +1.22 mV, trim at ss, extracted). That time is longer
than a 250 MHz CLKB leaves the amplifiers in the test mode at ss (about 0.65 ns after sense enable),
so the test mode must run CLKB slower there, or the amplifier must resolve faster near its
threshold; the pending list keeps that open (trim-search-timing).

## 14. Thin-Oxide Bitline Capacitors

The first bitline capacitors of section 13 were sg13_lv NMOS gates tied to the bitline. At ff,
1.32 V, 85 C each passed about 7.3 nA of gate current from its precharged bitline (one-column
transient, schematic), four times the limit of a whole bit of the array. They are now sg13_hv_nmos
devices of 2.2 um length, whose thick gate oxide passes no gate current that the simulation shows.

## 15. Plate Stimulus of the Trim Benches

The trim benches set the differential through coupling plates on the bitlines, driven by PWL
sources that the search alters. Two ngspice behaviours broke the first decks. A negative level in
an altered PWL vector was read as a subtraction, so the plates now rest at half the supply and step
both ways from there. A `$` inside a `.control` block that came from an included file started a
comment, so the control blocks stay in the decks and only the column load is included.

## 16. Crossings of the Ranges

The first run of `make crossings` (colrd's schematic, 0.60 um pull-down) met every row except the
read SNM at ff, 1.32 V, 85 C with wcs wires: 57.75 mV against 60 mV. The pull-down went to 0.66 um
(section 3), and the run on the drawn column at commit 157bdef read 70.0 mV there. That run missed
the largest trim step at ff, 1.32 V, -40 C (3.33 mV on port B, 3.08 mV on port A) and at ff with wcs
wires (3.19 mV on port B), for the cause of section 18. Every other row held at every crossing.

After port B's capacitors were narrowed (section 18), the run on the tree of commit bccb6ff met
the step at ff with wcs wires (2.95 and 2.94 mV) and missed it only at ff, 1.32 V, -40 C, by 1.5 %
(3.05 mV on port A, 3.04 mV on port B). The smallest range there was +32.86 mV, at ss, 1.08 V, 85 C.
More tail-half fingers lower the step and the range together, by about 2.4 % a finger (59 to 62
fingers in section 18). One more finger would then give about 2.97 mV there and +32.07 mV at the
hot ss crossing, and +32.3 mV at sf, each within 1 % of its limit, against 1.8 % and 3.4 % at the
locked corners now. The 59 fingers stay, and the case stays in the pending list.

## 17. Neighbouring Column on One Input

The first array mirrored every other column, so BLA of one column faced BLA of the next across the
minimum space. A read in the neighbouring column then kicked one input of the amplifier alone, by
up to about 7.7 mV times the coupling fraction of that space, which a trim found with the
neighbour idle cannot null. The array now has six tracks a column (supply, BLA, BLBA, supply, BLB,
BLBB) with no mirroring, so a supply track stands at every column edge.

## 18. Trim Step on the Drawn Column

The drawn column (26.46 by 172.69 um, DRC and LVS clean) missed colrd_trim_step in its first
extracted run (`signoff run signoff/colrd.toml`, Magic's netlist, capacitance only): the largest
step was 2.56 mV on port A and 3.01 mV on port B at tt, 3.60 and 5.07 mV at ss, and 2.80 and
3.09 mV at ff, against 3.0 mV. At ss the thresholds were no longer monotonic. Runs on copies of
the extracted netlist with groups of capacitors removed, at tt and ss, showed two causes.

1. Port B's bitlines run about 90 um past port A's amplifier to reach their own, so they carry
   22.7 and 22.3 fF of wiring against 13.6 and 13.9 fF on port A. A larger bitline load gives a
   larger step (section 13), so the two ports no longer share one window. Removing the extra
   capacitance lowered port B's largest step at ss from 3.37 to 2.77 mV on the 20 fF design.
2. The amplifier's outputs run the length of the column and carry 36.9 fF (port A) and 25.8 fF
   (port B), with about 2.2 fF from each output to the bitline of its own side. The second stage
   then decides slowly and kicks its bitline while the first stage still resolves. Removing the
   output wiring brought the largest step at ss from 3.60 to 2.75 mV (port A) and from 5.07 to
   3.57 mV (port B) and made the steps monotonic, with port A's range at ss then +30.4 mV.

Attempt 2 put a two-inverter buffer between each latch node and its output line, inside the
amplifier, and took the inputs past the latch on Metal5, which left under 0.12 fF from any latch
node or output to a bitline. trimdac on the drawn column (`signoff sim signoff/fiedux.toml trimdac`,
merged netlist, decision read at 1.9 ns) then printed monotonic steps at every corner, with the
largest step 2.95 mV on port A and 3.14 mV on port B at ff, and the smallest positive range
+33.2 mV (port A, sf). Port B's step is still about 8 % larger than port A's, so one set of tail
halves cannot serve both ports: with 62 fingers instead of 59, the largest step fell to 2.91 mV
(ff) and the range to +30.8 mV (sf), short of 32 mV. The 59 fingers stay.

Attempt 3 gave port B's amplifier the bitline load of port A's instead of its length of wire. Its
bitlines carry 19.4 and 19.0 fF of drawn wiring against 10.9 and 11.1 fF on port A, so port B's
capacitors went from 4 to 2.6 um wide (2.6 by 2.2 um), drawn as their own thick-oxide devices beside
port A's pair. Drawn as separate PCells 0.6 um apart, they first failed the kit's TGO.e (ThickGateOx
space 0.86 um, merge if less), so one ThickGateOx region now covers the whole row. On copies of the
extracted netlist with only those two widths changed, trimdac at ff printed port B's largest step
as 3.04 mV at 3.1 um and 2.91 mV at 2.6 um, with +33.2 mV at sf. On the redrawn column (`signoff sim signoff/fiedux.toml trimdac` at all five corners, extracted) the
largest step is 2.95 mV (port A) and 2.90 mV (port B) at ff, and the smallest range +33.1 mV (port
B, sf); colrd.toml's trimdac printed 2.95 mV at ff with bcs wires. Both rows are met there, by 2 %.
At the crossing of ff, 1.32 V and -40 C the step is 3.05 mV (section 16).

A trial that moved each amplifier's sense-enable trunks from Metal3, between fn's and fp's trunks,
to Metal5 (section 20) raised every step by about 25 % and compressed the range at fs: at 59 tail
fingers the step at ff was 3.65 mV, and at 67 fingers the rows were met by under 0.3 % (2.99 mV at
ff, +32.08 mV at fs), against 2 % with the Metal3 trunks. The trunks stay on Metal3.

The first trimdac runs on the buffered column read each decision at 1.6 ns, 0.8 ns after sense
enable, to save time. On the drawn column the outputs were still undecided there near a threshold,
and the bench printed a negative step at tt, -39 mV at code 0 at fs and no figure at ss. Both trim
benches now read the decision at 1.9 ns, and every corner then gave monotonic steps.

Magic writes every finger as a device of its own, and the drawn column simulated about twice as
slowly as its schematic, which would have taken the whole of CI over its budget. The benches
therefore simulate Magic's netlist with its fingers regrouped as the schematic's devices and every
capacitor kept (spice/merge_fingers.py). A first version merged every set of parallel fingers, the
trim units of one bit included. The kit draws the width and length mismatch once for each device,
so sixteen units merged into one device would have averaged less of it than sixteen drawn units do,
and the version now in use splits such fingers back into the schematic's devices. The regrouped form
follows the device model of the schematic, which is not equal to sixty separate fingers in the kit's
model: sixty one-finger devices of 0.15 um take about 45 % more gate charge than one device of sixty
fingers (a single-device transient at tt), and trimdac at tt on the drawn column printed a largest
step of 3.15 mV with every parallel finger merged against 3.06 mV on Magic's own netlist.

## 19. Power with the Bitline Capacitors

The power bench (port A writes, port B reads, 250 MHz, tt) printed 1.91 mW before the trim moved to a
read's input condition. With colrd's schematic it then printed 1.98 mW with the 8/0.3 um input pair
and no bitline capacitor, 2.14 mW with 20 fF and 2.53 mW with 40 fF a bitline, against 2.5 mW. On the
drawn column it printed 3.11 mW, and runs on copies of the extracted netlist without the output
wiring (2.91 mW) or without the bitline wiring (2.88 mW) put about 0.2 mW on each. The output
buffers of section 18 took it to 3.25 mW, and the doubled sense-enable driver of section 20 to
3.58 mW in the sign-off run.

Attempt 1 was a self-timed sense-enable pulse (sae ended about 0.7 ns after it rose at tt), on
the belief, from a one-column transient with no cell, that the first stage draws about 1.1 mA for
as long as sae is high. In the whole macro the amplifier draws almost nothing after its decision,
and the pulse saved nothing (2.55 mW against 2.54 mW, schematic); on the drawn column at ss the
latch set only 1.2 to 1.4 ns after sae rose, so the pulse broke the reads there. It was not kept.
The charge goes mostly into the bitline capacitors and the amplifier's own switching, so the next
attempt is a smaller bitline capacitor once the drawn column balances its ports (section 18), and
shorter output lines. With port B's capacitors at 2.6 um and the larger sense-enable driver of
section 20, the power bench printed 3.57 mW at tt on the drawn column. The row stays in the pending
list.

## 20. Sense Enable on the Drawn Column

On the drawn column the tm bench at ss counted 52 wrong samples: sense enable rose so slowly that
both ports' decisions of one cycle were lost, and it stayed under 0.75 V of 1.08 V within the
clock's high phase. Each drawn amplifier puts about 26 fF of wire on its sense enable, 14 fF of it
beside fn and fp, which fall as sense enable rises and so load it twice over. The last three stages
of the sense-enable driver in ctrl were doubled, which left 9 wrong samples with every parallel
finger merged, all of them the check that sense enable reaches its full level within the high
phase (0.85 V). On the netlist regrouped as the schematic's devices the sign-off run counted 42
again: in one cycle port A's 16 decisions kept the previous cycle's value. Before the driver was
doubled, the access bench at ss read 3.19 ns against 3.5 ns (1.46 ns to sense enable), and after
it 2.82 ns.

Attempt 2 moved each amplifier's sense-enable trunks to Metal5, which took its wire from 25.7 to
14.4 fF and its coupling to fn and fp from 7.2 to 1.3 fF each (extracted). The tm bench at ss then
found sense enable at 1.065 V within the high phase, but still 32 wrong samples: in the cycle
where the code went from +15 to -16, port A's 16 decisions, on DOUTA and on the search's outputs,
kept the old code's value. The bench applied each code 0.6 ns before the rising edge of CLKB, where
the search applies it just after the falling edge before that (two CLKB cycles a trial). With the
codes applied there, every decision was right (tm at ss, Metal5 trunks). The Metal5 trunks cost the
trim's margins (section 18) and were not kept. With the Metal3 trunks and the codes applied as the
search applies them, the tm bench at ss counts 10 wrong samples, all of them the check that sense
enable reaches its full level within the high phase: it reaches 0.84 to 0.86 V of 1.08 V on both
ports in every cycle.

Attempt 3 sized ctrl's sense-enable driver for the drawn load, with a fan-out of about 3 a stage
(last stage 24/48 um, the two before it 9.6/14.4 and 2.4/3.6 um). The tm bench at ss then counted
no wrong sample, and the access bench at ss read 2.61 ns and a 129 mV split (against 2.82 ns and
124 mV), because sense enable now rises sharply at about the time that the delay chain sets.

## 21. Plain Newton Iterations in the Trim Benches

Every operating point of the trim benches failed its first 100 plain Newton iterations and was then
found by gmin stepping (an accounting run of trim at tt, one sample: 22,341 iterations, 16,865 of
them in the transients). With noopiter the same sample printed the same figures in 19,311
iterations. Put in the configurations' options, noopiter also reached the whole-macro decks, which
start from .ic states with uic: the tm bench at ss (on the trial column of section 18 with Metal5
trunks) then ended with every cell of row 5 at 1.08 V, where its start states put half of them at
0 V and no wordline rose; without noopiter the same deck on the column as kept held them. noopiter is set in trim.sp and trimdac.sp only.

## 22. Operating Point of the Model's Die Deck

The die deck holds both ports' ctrl, row 15 and the 16 extracted columns with their output latches,
and an integrator for each amplifier whose current follows the sign of its latch, so that one
transient bisects all 32 thresholds. Its operating point failed gmin stepping and fell back to
source stepping (70 to 100 s) as often as not at typical: with the integrator's current a step
function of the latch, a tanh of it, or a B-source in between alike. Without the integrators it
converged (30 s). The model bench now finds the operating point on a copy of the deck without the
integrators, from a transient of 1 ps so that the start states hold (a plain op ignores .ic), and
gives its node voltages to the full deck as node sets, whose plain Newton iterations then converge
at once. An XSPICE integrator in place of the capacitor crashed ngspice ("corrupted size vs.
prev_size") during gmin stepping.

## 23. Plates Stepped Under Precharge

The first bisection stepped the plates 0.35 ns after the clock edge, before ctrl released
precharge, so precharge restored the bitlines and the amplifiers saw a few mV of what was asked (a
gain of 8 mV per V, where 50 mV per V was expected, and of the wrong sign). The plates now follow
the port's precharge signal through a tanh, stepping as it lets go and returning as it takes the
bitlines again. With a low phase of 1.0 ns the bitlines then kept several mV of the previous
cycle's decision, so a bisection cycle is 4 ns with a 2 ns low phase, as in a read.

## 24. Model Bench Time

One model bench run took 320 to 400 core-seconds (the die deck's operating point about 60 s, the
die deck 140 s, the step deck 35 s, the critical path on one read cycle 50 to 80 s), against a plan
of 250, and the ten runs of model_agreement did not fit in CI's 12,600 core-seconds with the rest
of the sign-off. The critical path went from two cycles to one (82 to about 50 s), and the die's
bisection from five steps to four. The bench runs outside CI in make model, and the pending list
keeps the row open.

## 25. Co-simulation Ports Wider Than 32 Bits

ngspice's Icarus shim carries each port of the co-simulated module in one 32-bit word. A wrapper
with one 57-bit input and one 177-bit output stalled ngspice, and the same logic with every port at
most 32 bits wide ran correctly. The wrapper now has two inputs and six outputs in a fixed order,
and a test checks the bench's net lists against it.

## 26. Planted Fault Not Seen by the Read SNM

A second circuit fault was to widen port A's access device, which raises the model's bitline split
and lowers the cell ratio. The read SNM with both wordlines on still passed: 80.9 mV at 0.30 um and
60.8 mV at 0.45 um (snm at fs, 30 samples, against 60 mV). The fault kept is the access device at
the pull-up's length (0.40 um), which lowers port A's read current from 39.2 to 24.2 uA at ss and
the split at ss from 130 to 78.5 mV (access at ss, patched copy). It is caught by the cell's read
current on the cellread bench, a single operating point, in place of bl_split, which would rerun
the access deck at ss in every CI run.

## 27. Hold on the Trim Logic's Pin Registers

The first routed flow missed hold on the 22 registers of port B's pins by 0.233 ns at the slow
corner and 0.055 ns at the fast one. Timed from the CLKB pin with a propagated clock, their clock
came through the clock gate and three buffer levels of the 220-sink tree (about 0.7 ns, 0.08 ns
apart early and late with the 5 % derate), and the pins' window is 0.3 ns. A second gate with a
short tree still left a window of 40 to 50 ps. The pin registers are now clocked straight from four
gates of their own (six registers a gate, within the kit's fanout of 8), each pin through a kit
delay cell that the flow chooses among three cells of one footprint, and the tree is built for the
main gate alone. Slack is then +0.014 ns slow and +0.061 ns fast.

## 28. Decisions Read Too Early in the Model Bench

The first sweep of the model bench read each bisection decision 2.3 ns after the clock edge. At ss
sense enable rises 1.38 ns after the edge and an amplifier near its threshold resolves about 0.9 ns
later, so the latch was still turning over there (0.08 to 0.55 V of 1.08 V at fs), and the
decisions were not monotonic in the split at ss and fs. They are now read 3.5 ns after the edge,
before the next one, and a cycle whose resolution ended after sense enable fell counts as one near
the threshold. The first deck with that change stopped its transient 0.5 ns before the last
cycle's decision, so every run failed on a missing measure; the transient now ends 0.1 ns after it.
The model itself reset an undecided amplifier at the clock's falling edge, while sense enable
falls 0.32 to 0.76 ns later (make model), and a read at ss decides in that time; the model now
resets it when sense enable falls.

## 29. Trim on Floating Bitlines Without the Capacitors

With the thick-oxide capacitors of section 13 taken off, the range of the trim on one schematic
column fell from +35.2 to +14.5 mV at tt (a scratch deck of the trimdac stimulus at codes -16, -1,
0 and +15, not a sign-off bench). Four fixes aimed at the differential part of the drag changed
little, each at tt on the same deck.

| Attempt | Change | Range, code +15 |
|---|---|---|
| 1 | MOS capacitor from each input to the other side's tail node, 5.4/0.3 and 8/0.3 um | +16.0 and +15.5 mV |
| 2 | MOS capacitor from each input to the other side's first-stage node, 4/0.3 and 8/0.3 um | +15.3 and +15.8 mV |
| 3 | Attempts 1 and 2 together | +17.5 mV |
| 4 | Input pair at 4/0.3 um | +13.7 mV |

A transient at the threshold showed the cause. Both bitlines fall by about 0.6 V at tt as the pair's
channel forms, so the pair's overdrive, and with it the current imbalance that the tail halves set,
collapses for the common-mode part of the drag, whichever side it comes from. A neutraliser on
sense enable returns charge of the same kind: an NMOS under each input whose source and drain are
sae, so that its channel empties into sae as sae rises. At 1/0.3 um the range was +25.7 mV at tt,
at 2/0.3 um +39.1 (tt), +38.2 (ss) and +46.0 mV (ff), and at 3/0.3 um the kick overran the drag
and the carry at tt read 7.3 mV. The same device driven from a local inverter after the amplifier's
own inverted sense enable, about two gate delays later, gave only +22 mV at tt, so the kick must
come with the tail's turn-on. The kept size is 1/0.3 um on the drawn column (section 32).

## 30. Trim Decisions Read Too Early at fs

With the neutralisers, trimdac at fs (schematic) printed steps of 3.0 to 3.6 mV around code 0 and
2.2 to 2.5 mV elsewhere, with the decision read 1.0 ns after sense enable. Near code 0 the two sides
are alike and the amplifier decides slowest. Read 1.5 ns after sense enable the same steps were
2.14 to 2.26 mV, and read 2.1 ns after it they did not change further. trimdac now reads 1.5 ns
after sense enable, as the trim bench reads 2.1 ns after it.

## 31. Sense-Enable Edge in the Trim Benches

The neutraliser's kick depends on how sense enable rises. A kit buffer (sg13g2_buf_4) into one
column gave a range of +39.1 mV at tt, and the same buffer with 150 fF more on sae gave +45.0 mV
(schematic, 2/0.3 um neutralisers). The trim benches therefore drive each sense enable through one
sixteenth of ctrl's last two sense-enable stages, the share of one column, and a test checks that
share against ctrl.spice.

## 32. Port Balance on the Compacted Column

The compacted column (30.00 by 117.03 um at 40 tail fingers) left port B's bitlines with 15.4 and
15.0 fF of drawn wire against 9.7 and 10.0 fF on port A. With the neutralisers the step grows with
the bitline load, and trimdac at all five corners (extracted, 1/0.3 um neutralisers, 40 fingers)
printed port B's steps about 15 % above port A's: 5.58 mV at ff on B against 4.85 mV on A. One set
of tail halves could then not serve both ports, because the step at ff on B needed a scale of 0.54
and the range at fs on A one of 0.59. On copies of the extracted netlist, 8 fF more on each of port
A's bitlines made the two ports agree within 1 %, and the largest step at the cold fast crossing
over the smallest range per step (at fs) was 1.34, against the 1.41 that the two rows allow. The
drawing now gives port A's bitlines a screened Metal5 stub each (15.3 and 15.6 fF against 15.6 and
15.2 fF on port B). A first stub without its ground lines coupled 1.3 fF to port B's bitline on the
same side, which would pass port B's read swing into port A as a difference, so each stub runs
between two grounded Metal5 lines. The tail halves went to 62 fingers, and trimdac on the redrawn
column met every trim row at the five corners and at ff, 1.32 V, -40 C (section 33).

## 33. Power on the Drawn Column

The power bench prints each block group's share from supplies split in its own copy of the top
level. Attempt 1 is the self-timed sense-enable pulse of section 19.

Attempt 2 is the kept design: the neutralisers of section 29 in place of the bitline capacitors,
the column compacted from 26.46 by 172.69 um to 30.00 by 121.25 um, and port A's stubs. At tt the
power bench printed 2.31 mW on colrd's schematic (2/0.3 um neutralisers, 59 fingers) and, on the
drawn column, 2.90 mW with 40 fingers and no stubs, and 3.01 mW with 62 fingers and the stubs,
against 3.60 mW before. The drawn column's wiring costs about 130 fJ an amplifier a read: on a
one-column read deck at tt (extracted, a scratch deck), taking out the capacitors of the output
lines saved 40 fJ, of sp, sn and tl 37 fJ, of fn and fp 33 fJ and of sae 19 fJ within the amplifier.
Sense enable alone takes 1.69 pJ a cycle of ctrl's 2.97 pJ (the same bench with ctrl's supply split
by stage, a scratch copy).

Attempt 3 (not kept) put a source gate, an NMOS on sae, between each input device and its tail node,
so that the pair no longer charges sp, sn and tl (about 90 fF of drawn wire and the trim network)
up to vdd less a threshold in every reset. On the one-column read deck at tt (schematic) an
amplifier's read took 174 fJ against 237 fJ. The tail network then starts each decision from 0 V,
and the trim step follows the pair's overdrive. With a clamp that holds the network at 0 V in reset,
the range at code +15 was +40.7 mV at ff, 1.32 V, -40 C and +27.6 mV at sf, a ratio of 1.48 where
the two trim rows allow 1.41. Without the clamp the network's level followed leakage, and the range
at ff with 85 C (+33.5 mV) differed from the one at -40 C (+41.3 mV).

Attempt 4 (not kept) let the reading port's wordline fall as its amplifiers fire. On the one-column
read deck at tt (schematic, 2/0.3 um neutralisers) the bitlines took 31.9 fJ in place of 57.4 fJ,
but the amplifier took 448.9 fJ in place of 245.6 fJ. The low bitline then stays above the input
device's threshold, and the losing side conducts through the static tail half until sense enable
falls. A device in the tail that the amplifier's outputs turn off after the decision brought the
amplifier back to 297.5 fJ, still 26 fJ a read more than with the wordline held.

ctrl's sense-enable driver keeps its last stage of 24/48 um. On the compacted column each amplifier
puts 22.9 fF of wire on sae, against 25.7 fF before, and the neutralisers take about 5 fC each as
sae rises, so the load that the driver was sized for is about the same. Sense enable at ss comes
1.34 ns after the clock (access, sign-off run), against the 1.4 ns that the plan allows at every
corner, which leaves no room for a weaker driver. The chain's own capacitance takes about a fifth of
sense enable's 1.69 pJ a cycle.

The row stays open at 3.01 mW. What remains is the double-tail amplifier's own switched capacitance
with Mc1 and Mc2 at their area, its drawn wiring, sense enable, and the written and read bitlines.

## 34. Carry Bench Read After Reset

The first carry bench took the trimdac stimulus, whose sense enable falls 2.0 ns into the run, and
read the decision at 2.9 ns, after the reset. Its decisions were then about 10 nV of noise, and one
sample printed a threshold of -226 mV on port B. Sense enable now stays high to the end of the run.

## 35. Drawing the Compacted Column

Taking the capacitors out brought two wells' ties too close together, and DRC failed on their
buried layers (NBL.c, NBL.d); the precharge tie moved between the precharge rows. The first drawing
with the trim drivers beside the first stage passed DRC but failed LVS with fn, fp and the latch
and buffer nets shorted to vdd, because the ties of the second driver pair used full-width Metal2
tracks that both outer vdd straps hooked; those ties now have a track of their own on each side.
The crossing trim inputs then ran 0.42 um from the fn and fp links and put 0.36 fF more on fn than on
fp, so every crossing moved to the band over the head tie. An inner trim line 1.5 um from the sp
trunk added 0.6 fF to sp alone; the first stage's straps now run past the tails as a screen, and sp
and sn differ by 0.15 fF.

## 36. Major Carry Under Mismatch

The step from code 0 to -1 trades side n's 16-unit group for the 15 units of bits 0 to 3 and side p
the reverse, so 62 single 0.15/0.13 um devices switch for a net change of two units. `make carry`
(`carry/carry.toml`, 30 mismatch samples, both ports, extracted colrd, commit cefe0d1) printed the
figures below against 3.0 mV.

| Corner | Mean | Sigma | Largest | Smallest | Over 3.0 mV | Below zero |
|---|---|---|---|---|---|---|
| tt | 2.27 mV | 1.32 mV | 4.64 mV | -0.86 mV | 19 of 60 | 3 |
| ss | 2.31 mV | 1.94 mV | 5.97 mV | -2.06 mV | 23 of 60 | 8 |
| ff | 2.46 mV | 1.04 mV | 4.20 mV | -0.04 mV | 18 of 60 | 1 |

The units were not resized in this step. A unit's current mismatch is about 8.5 % at ss (a Monte
Carlo of one 0.15/0.13 um device in the design review), and passing every sample would take units
about 200 times larger, which the tail nodes' switched capacitance cannot carry. A sign-magnitude
decode of the two's-complement code, with each code step one unit of twice the width on one side,
switches a single device from 0 to -1 and 15 at the 7-to-8 carries. The trimmed offset of the same
seeds stays within -2.72 to +1.41 mV, because the search lands below the carry and the half-step
unit centres its residual, but a sample with a carry step over about 5.3 mV and its threshold just
above it would end outside +-4 mV.

With sp and sn reset to VDD (section 37) the same run on commit e1ea250 gave 25, 28 and 25 of 60
steps over 3.0 mV at tt, ss and ff, the largest 7.94 mV at ss. The decode of section 38 then made
the step from -1 to 0 one unit a side: on commit ac5408b its sigma is 0.27, 0.41 and 0.22 mV at tt,
ss and ff, but the steps from +7 to +8 and -9 to -8 switch 15 units a side, spread with a sigma of
0.70 to 1.64 mV, and 20 to 27 of each 60 lie over 3.0 mV, the largest 5.81 mV at ss (README,
section 2.1).

## 37. Decision Residue at the Test Clock

A search on transistors with the logic co-simulated, every trial right after the last at the test
clock (6.0 ns, 2.0 ns low), left amplifiers at ss outside +-4 mV when their held codes were read
from rest. In reset, sp and sn were left floating and charged back through the input pair in weak
inversion, towards vdd less a threshold, where the tail halves and the 0.3 um equaliser on sae barely
conduct at -40 C. Two nanoseconds after a decision they were still tens of millivolts apart, fn and
fp and the floating bitlines followed them, and the next decision leaned the same way. The trim
benches did not see it, because each of their trials starts from an operating point.

On a two-firing scratch deck (extracted colrd, nominal devices, code 0, TM high, sense enable
through one column's share of ctrl), the threshold of the second firing at ss was -5.88 mV after a
decision of 1 and +4.29 mV after a decision of 0, against -0.69 mV with 8 ns of low phase. With the
devices below added to a copy of the extracted netlist, the spread of the two fell as the table
gives.

| Change in reset | Spread at ss | Spread at sf |
|---|---|---|
| None | 10.17 mV | 1.08 mV |
| Equaliser 2 um | 2.17 mV | |
| Equaliser 4 um, 8 um | 1.63, 1.48 mV | |
| sp and sn to vdd, PMOS 0.5 um | 0.63 mV | 0.13 mV |
| sp and sn to vdd, PMOS 1 um | 0.55 mV | 0.07 mV |
| sp and sn to vdd, PMOS 1 um, no equaliser | 0.54 mV | |
| sp and sn to vdd, PMOS 2 um | 0.40 mV | |

A wider equaliser leaves the level of sp and sn, and with it the pair's current into fn and fp, on
the same slow slope. Two 1/0.13 um PMOS on sae now pull sp and sn to vdd in reset, which also
turns the pair off, and the equaliser is gone. The tail network then starts each decision from vdd,
and the trim step grew: with 62 tail-half fingers trimdac stepped by 3.03 mV at ff (a scratch run
on the patched netlist), and 66 fingers left +31.4 mV of range at fs, so that column was drawn with
64 (section 38 gives the 65 of the decoded trim). The
reset costs about 0.13 mW in the power bench (3.14 against 3.01 mW on the patched netlist at tt,
0.11 mW of it in the amplifiers and 0.03 mW in sense enable).

The tm_column bench now runs the search as the macro does and gates it at ss over four mismatch
samples. On the old amplifier (commit 272b14d with the bench added, a run by hand) it printed
-4.76 mV for port B of sample 1: the held code 0 read from rest needed about +2, but after a 1 at
code 0 the trials at +8, +4, +2 and +1 all decided 0. On the drawn column with the reset devices the
same run printed -2.39 to +0.86 mV, and at sf -1.68 to +1.19 mV (make tm-column).

## 38. Major Carry After the Reset

The clean-clone CI run at commit 29e3a3b, the first with sp and sn reset to VDD, failed
offset_trimmed at ss: sample 16's port B ended at -4.85 mV with both ports searched, and -5.05 mV
alone, from a raw offset of +1.19 mV. Its step from code -1 to 0 was about 6 mV, so the search
landed on one side of the carry and the half-step unit could not centre it. The reset had made the
step larger at every code (section 37), and with it the carry's spread over mismatch (section 36).

The fix removes the carry's mismatch at its root. The code is decoded in each amplifier into two
groups a side and one extra unit: group a and the extra unit take side n from 0 to 16 units as the
code rises from -16 to 0, and group b from 16 to 31 above it, so the step from -1 to 0 switches one
unit a side. The carries from +7 to +8 and from -9 to -8 switch 15 units a side, against 62 devices
at the old major carry, and benches/carry.sp now records all three.

Four faults came up on the way.

- With a NAND or NOR gate driving each group's gates directly, the gate's pull-up or pull-down
  differed with the code, and trimdac's span on the schematic at tt grew by 1.2 to 1.5 % against the
  by-bit drive. An inverter sized 0.15/0.3 um per unit now drives each group behind small decode
  gates, and the span matches the by-bit drive within 0.05 mV a step (47.88 against 47.90 mV).
- The first drawing did not build: the layout script's lookup by name prefix took the precharge
  devices Xpa1 to Xpa3 and Xpb1 to Xpb3 for side p's trim units. The units now match a full pattern.
  Unit gate trunks closer than about 1.26 um to tl, sp or sn failed spacing, so they run clear of
  those trunks.
- With the decode drawn and 64 tail-half fingers, the extracted column stepped by 2.98 mV at ff and
  3.04 mV at ff, 1.32 V, -40 C, where the undecoded column stepped by 2.81 and 2.88 mV: the decode's
  wiring and inverters raise the whole transfer by about 5 %. On copies of the extracted netlist
  with the halves widened, 66 fingers stepped by 2.90 mV at the cold fast crossing but left +32.1 mV
  of range at fs, and 65 gave 2.89 mV at ff and +32.9 mV at fs. The column is now drawn with 65.
  On the drawn column the sign-off run at commit ac5408b gives a largest step of 2.86 mV at ff
  (2.89 mV at ff with bcs wires in colrd's own run) and +32.9 mV of range at fs, and make crossings
  gives 2.95 mV at ff, 1.32 V, -40 C.
- The clean-clone CI run at commit ac5408b then failed test_mode at ss and sf: in the third cycle
  of the tm bench, where the code steps from +15 to -16, all 16 of port A's amplifiers decided 0
  where code -16 asks for 1. A rerun of that deck at ss with added measures found bit 4's pin crossing half
  supply 3.6 ns after its source changed, 0.13 ns after port A's sense enable: the bench drives
  each code bit of 16 columns from one kit sg13g2_buf_1, and each column's bit-4 input inverter
  was still 2.4/4.8 um, sized for the units that the bits once drove. The column before the
  decode passed the same bench with the same pin load; why was not looked into. The input
  inverters and their complements of bits 3 and 4 are now 0.6/1.2 um, since they drive only the
  decode gates, which cuts bit 4's pin load by four. With those sizes the drawing put two via pads
  of one net 0.175 um apart on Metal1 (M1.b), so the layout script now fills such same-net notches.

With the decode, 65 fingers and the smaller input inverters, the clean-clone run at commit 1f40388
left every trimmed amplifier within -2.72 to +1.59 mV at ss, -1.78 to +1.22 mV at tt and -1.78 to
+1.41 mV at ff, tm_column at ss within -1.95 to +0.83 mV, and test_mode at 0 at every corner.

## 39. Residue at the Test Clock's Low Phase

A search on transistors at ss over eight mismatch samples (extracted colrd, the logic
co-simulated, the 6.0 ns test clock with 2.0 ns low) left port B of one sample at -4.12 mV from
rest against +-4 mV: its trials at +8, +4, +2 and +1 all decided 0. That run was not repeated
here, and its samples are not the sign-off's: there, sample 2's worst amplifier read -1.95 mV at
the 6.0 ns clock (clean-clone run at commit 1f40388). The reset of sp and sn
(section 37) had cut what a decision leaves, but not enough for a 2.0 ns low phase at ss. Sense
enable falls about 0.75 ns after CLKB there (the model bench's t_sae_fall), so the reset of fn and
fp and the precharge of the bitlines had about 1.25 ns, and at the next sense enable the bitlines
and the first stage still leaned towards the last decision and the last code change. The search's
last trials sit within a few millivolts of the threshold, so a millivolt carried over moved the
code found by one or two. tm_column at ss with four samples did not show it, because none of their
searches ended on a trial within the carried split, and the trim bench starts every trial from an
operating point.

The tm_residue bench now shows it on nominal devices. One column fires at the test clock with TM
high while the codes step 0, +8, +1, 0, -1, -8, 0, two cycles each as a search steps them, and the
bench prints the split at the amplifier pins at each sense enable less the split of the first
firing, which is from rest. At the 6.0 ns clock it printed 1.16 mV at ss (port A -0.86 mV after the
step from +1 to 0, against +0.30 mV from rest) and 0.08 mV at sf; on copies of the ss deck with a
longer low phase it printed 0.012 mV at 3.0 ns, 0.016 mV at 4.0, 6.0 and 8.0 ns.

The fix is in the test clock: its minimum is now 8.0 ns, 4.0 ns high and 4.0 ns low, which keeps
the high phase that an amplifier at ss needs to decide near its threshold and doubles the low phase.
A search lasts 11 cycles, 88 ns in place of 66 ns. The circuit is unchanged. tm_residue now prints
0.016 mV at ss and 0.012 mV at sf against its row's 0.3 mV, and `signoff sim signoff/fiedux.toml
tm_column --corner ss,sf --samples 8` left every amplifier within -2.49 to +1.35 mV at ss and
-2.50 to +1.19 mV at sf (extracted colrd). Those eight samples were not run at the 6.0 ns clock.
Run with the period at 8.0 ns, the trim logic's flow placed and routed the logic anew and missed
its slow-corner slack by 0.004 ns, so the flow keeps its 6.0 ns clock with the same 4.0 ns high
phase, which bounds every path of the slower clock; the routed result timed at 8.0 ns has the same
worst slacks (datasheet, section 4.4).

