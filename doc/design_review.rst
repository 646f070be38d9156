====================
Fiedux Design Review
====================

1. Review of the Plan
=====================

The plan was reviewed before design work by reviewers who had no part in it and read only the
specification and the plan. Each finding below is a case that they worked through and could show to
fail. A second reading of the plan found four more cases, listed in section 2. Severity is high where
the macro would return wrong data or miss a binding row, and medium where a figure or a test would be
wrong.

The table gives each failing case, the fix in the design, and the bench or run that covers it. A
bench named here is a [[bench]] of the sign-off configuration unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - A NAND output latch on amplifier outputs that rest low drives both outputs high at every
       falling edge, so a read of 0 after a 1 is lost and the test-mode search reads equal decisions.
     - High
     - outlat is a NOR latch set by outp and reset by outn, so it holds while both rest low.
     - rw at every corner reads DOUT late in each cycle and after idle cycles; access reads both
       polarities at every corner.
   * - 2
     - Low-transparent input latches reopen at the falling edge while the wordline and write drivers
       turn off, so new address or data written 0.2 ns after the edge reach the old row.
     - High
     - Positive-edge registers (dffp) take address, EN, WE and DIN. wle rises one gate after the
       registered address has settled through the predecoders.
     - rw at every corner drives the complement address, inverse data, WE and EN 0.15 ns after every
       rising edge and the next cycle's values 0.6 ns before the next edge.
   * - 3
     - A full write swing on one port couples through 3 to 8 fF into the neighbouring read bitline
       of the other port and takes more than the 100 mV split.
     - High
     - Each column runs BLA, BLBA, a VDDARRAY line, BLB, BLBB, and every other column is mirrored, so
       that neighbours across a column boundary belong to the same port. The array netlist carries
       the coupling between neighbouring tracks.
     - access: every read is taken with the other port writing opposite data in the same column
       (t_access_ns, bl_split_mv). rw cycle 7 writes on A opposite data in the columns that B reads.
   * - 4
     - A trim that unbalances saturated tail currents scales with the input pair's overdrive (1.7 to
       1.8 times from ss to ff), so no step size meets both 3.0 mV at ff and 32 mV of range at ss.
     - High
     - The trim units unbalance the two tail halves in triode with the gate drive of the input pair.
     - trimdac at every corner; trim at tt, ss and ff with 30 mismatch samples.
   * - 5
     - The search runs on CLKB while port A's amplifiers fire on CLKA, so port A decides on the
       previous trial code. EN low or a write stops a port's amplifiers in test mode.
     - High
     - Under TM, ctrl A takes CLKB, every amplifier fires each cycle whatever EN and WE are,
       wordlines and write drivers stay off and precharge is held.
     - tm at every corner (own row test_mode): CLKA held low, ENA and ENB low, then a write asked.
       The logic bench part waits for the trim logic (listed as pending).
   * - 6
     - Whole-macro transients at 45 to 60 s a cycle do not fit CI in 30 minutes.
     - High
     - access runs on a critical-path netlist, the whole-macro benches drive the trim inputs from ten
       shared buffers, and the march has its own 60-minute limit.
     - The timed rw run at tt and the timed sign-off run, both recorded in the README.
   * - 7
     - A SAR on a two's-complement code reset to 0 tries code -16 first and never finds the sign.
     - Medium
     - The search runs in offset binary (code + 16), so the first trial is code 0.
     - trim runs this search on every sample. The logic bench part waits for the trim logic.
   * - 8
     - rw compared B's read of the row that A writes in the same cycle, which is undefined.
     - Medium
     - That read is never compared, and the row is read back on both ports in the next cycle.
     - rw cycles 5 and 6 at every corner.
   * - 9
     - A kit multiplexer after the latch adds 0.14 to 0.25 ns to port B only and is outside the model.
     - Medium
     - The selector is inside outlat on both ports. Port A's selector input is tied low.
     - access measures both ports through the selector; tm shows DOUTB taking the trim word. The
       model row waits for the model (listed as pending).
   * - 10
     - A sense enable as late as 1.8 ns leaves 0.2 ns to resolve and latch before reset.
     - Medium
     - Sense enable before 1.4 ns at every corner at 250 MHz, and before 1.1 ns at tt for 330 MHz.
     - access prints t_sae_ns at every corner; rw at 330 MHz (stretch row) at tt.
   * - 11
     - Input devices of 0.13 um length give about 8 mV of offset sigma from length mismatch alone.
     - Medium
     - Input pair near L = 0.5 um and W x L = 2 um2. The bitline budget is 20 to 35 fF with them.
     - trim (offset_raw_mv sigma over 30 samples at tt); access (bl_split_mv at ss).

2. Second Reading of the Plan
=============================

The cases below were found by reading the plan, not by simulation. Each was checked against the
design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 12
     - Both ports reading one row halve each port's share of the cell's pull-down current, so a
       split measured with the other port writing can read about 20% high.
     - High
     - The access bench reads the critical row on both ports in the same cycle, in both polarities,
       and reports the worst access time and the smallest split over all its cases.
     - access cycles 9 and 11 at every corner (t_access_ns, bl_split_mv).
   * - 13
     - A critical-path netlist with one column's periphery loads sense enable and precharge with
       about 6 fF instead of about 100 fF, so sense enable fires early and access reads fast.
     - High
     - The critical-path netlist keeps all 16 columns' periphery (colrd, wdrv, outlat) on sense
       enable, precharge, write enable and the data clock, with the full-width wire. Only the cells
       off the critical row and column are left out.
     - access at every corner; the model bench will share the netlist.
   * - 14
     - A trial decision taken at the rising edge that fires the amplifier on that code reads the
       previous trial, and the search ends several codes off.
     - High
     - Not built yet. Each trial takes two CLKB cycles: the code is applied after a falling edge,
       fired at the next rising edge and its decision taken at the one after. The search length is
       stated for the tester.
     - Listed as pending with the trim logic. The trim bench reads each decision after firing.
   * - 15
     - The trim logic's clock tree delays its capture of DINB and ADDRB past the 0.1 ns hold, so a
       reload stores the next word.
     - Medium
     - Not built yet. The logic's pin inputs will be constrained from the CLKB pin with a propagated
       clock, 0.1 ns minimum input delay and the 0.2 ns setup budget.
     - Listed as pending with the trim logic and its flow.

3. Review of the Read-Condition Trim
====================================

The trim in a read's own input condition, the half-step unit under TM, the shortened access bench
and the CI budget changed the architecture, so the plan and the design were read again by a
reviewer who had no part in the changes and read only the specification and the plan. The table
gives each case that the reviewer could show, with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 16
     - The extra bitline capacitors, drawn as thin-oxide sg13_lv NMOS gates, pass about 7 to 9 nA
       of gate current each at ff, 1.32 V, 85 C, which the array's idle current would carry.
     - High
     - The capacitors are thick-oxide sg13_hv_nmos devices of 2/2.2 um (about 20 fF), which pass
       no measurable gate current.
     - leak at every corner (array_leakage, idle current).
   * - 17
     - The stretch row of the raw offset sigma reads port A alone, so a port B sigma above 8 mV
       goes unreported.
     - Medium
     - An own stretch row, offset_sigma_raw_portb, reads port B's raw offset over the same 30
       samples. Both stay in the pending list until both meet 8 mV.
     - trim at tt (offset_sigma_raw, offset_sigma_raw_portb).
   * - 18
     - A shortened access bench that starts the critical row in one polarity loses the case of
       column 14 reading the other polarity beside column 15, which lowered port B's split from
       587 to 521 mV at tt.
     - High
     - The access pattern keeps a neighbouring column of the other polarity in every measured
       read, and its test checks the pattern.
     - access at every corner (bl_split_mv); tests/test_generated.py.
   * - 19
     - With mirrored columns, a bitline faces the same-named bitline of the next column across a
       narrow space, so a neighbour's read kicks one input of an amplifier by up to about 7.7 mV
       times the coupling fraction, on one side only.
     - High
     - The array has six tracks a column (supply, BLA, BLBA, supply, BLB, BLBB), so a supply track
       stands at every column edge and the coupling from a neighbour lands on a shield.
     - trim (column load from the array's generator) and rw at every corner.
   * - 20
     - CI was estimated at 13,700 to 14,300 core-seconds with the drawn column and its faults,
       over the 12,600 limit.
     - High
     - The access bench runs only the reads that set the worst case, the trim bench starts its raw
       search in a narrow window that widens at an edge, and trimdac bisects each code from the
       prediction of the code before.
     - The full sign-off run named in the README, with its core-seconds.

The reviewer also checked the split at sense enable at ss, the power at 250 MHz (about 2.2 mW) and the recovery and write timing, and found no fault there.

4. Review of the Drawn Column
=============================

The bitline capacitors, the output buffers, the regrouped extraction and the stronger sense-enable
driver changed the design again, so a reviewer with no part in them read the specification, the
plan and the design, with the run logs, and reported the cases below. Nothing was simulated for the
review itself.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 21
     - The power row reads 2.55 mW on colrd's schematic and 3.11 mW on the drawn column at tt
       against 2.5 mW, with the 40 fF capacitors, and was not in the pending list.
     - High
     - Not fixed. The row is listed with its figure and cause. The capacitors can shrink once the
       drawn column gives both ports like bitline wiring, and the output lines can be shortened.
     - power at tt; Fiedux Design Failures, section 19.
   * - 22
     - No read at ss on the drawn column had passed since the capacitors were added: with a
       self-timed sense-enable pulse every DOUT measure failed.
     - High
     - The pulse was not kept. The sense-enable driver was doubled for the drawn load.
     - access at every corner in the sign-off run.
   * - 23
     - The trim benches read the decision 1.1 ns after sense enable, while in the macro at ss the
       amplifier has about 0.54 ns before the falling edge resets it, so a search near the
       threshold can latch an undecided bit.
     - High
     - Not fixed. The trim bench now reads 2.1 ns after sense enable (finding 30). The test
       mode's CLKB period at ss, or a search bench driven by ctrl's own timing, is listed in the
       pending list.
     - None yet; listed as trim-search-timing.
   * - 24
     - Merging every set of parallel fingers made the sixteen units of one trim bit one device,
       which the kit gives one width and length mismatch draw instead of sixteen.
     - Medium
     - spice/merge_fingers.py now splits such fingers back into the schematic's devices.
     - tests/test_merge_fingers.py; trim at tt, ss and ff.
   * - 25
     - trim_step misses at ff on the drawn column (3.14 mV on port B) and was not in the pending list.
     - High
     - Port B's bitlines carry about 9 fF more wiring than port A's, so port B's capacitors were
       narrowed from 4 to 2.6 um, which gives both amplifiers one step (2.95 and 2.90 mV at ff).
     - trimdac at every corner; colrd.toml's trimdac; Fiedux Design Failures, section 18.
   * - 26
     - The precharge devices' comment gives a 35 fF bitline, which is now about 75 fF with the
       capacitors, plus up to 23 fF of drawn wiring.
     - Low
     - The comment now points to the access bench, whose reads after a write at ss cover the
       recovery.
     - access at ss.
   * - 27
     - The bitline capacitors are thick-oxide devices, not sg13_lv devices, and their capacitance
       falls near their threshold at ss and when a bitline is written low.
     - Low
     - Not changed. Thick oxide was chosen because it passes no gate current. The kit's MIM
       capacitor is the next candidate and is listed in the pending list.
     - leak at ff; listed as bitline-capacitor-device.

The reviewer also checked the hv model corners, the write at sf with the heavier bitlines, the split
at ss, the trim benches' plate window, the half-step unit's logic, test mode without the precharge
hold, the access pattern and the CI budget, and found no fault there.

5. Review of the Balanced Ports and the Test-Mode Timing
========================================================

Port B's narrower bitline capacitors, the later decision read of the trim bench, the tm bench's
code timing and the options of the trim benches changed the design once more, so a reviewer with no
part in them read the specification, the architecture and a plan of the changes, and reported the
cases below. The reviewer read no source and ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 28
     - The bitline capacitors are thick-oxide devices, not sg13_lv devices, and with them each
       bitline carries about 75 fF against the 20 to 35 fF of the bitline budget, so the split at
       ss could fall to about 70 mV, and a trim found on that load would not hold on a lighter one.
     - High
     - Not changed. The split is measured on the drawn column at every corner and meets the row.
       The trim benches load each bitline with the generated column and colrd itself, which holds
       the capacitors, so the search and the read see one load. The device stays listed as
       bitline-capacitor-device.
     - access at every corner (bl_split); trim at tt, ss and ff.
   * - 29
     - Sense enable reached only about 0.85 V of 1.08 V within CLKB's high phase at ss, and the
       trim benches drive it from their own sources with sharp edges, so they measure a faster
       amplifier than the one that the search runs on.
     - High
     - ctrl's sense-enable driver was sized for the drawn load (last stage 24/48 um), and the tm
       bench at ss now finds the full level. The search benched with ctrl's own sense enable stays
       listed as trim-search-timing.
     - tm at every corner; access at every corner.
   * - 30
     - The trimmed offset is met with decisions read 2.1 ns after sense enable, while a 250 MHz CLKB
       leaves the amplifiers about 0.65 ns at ss, where an undecided amplifier leaves its output
       latch on the previous trial, so a search at that rate can end several mV away.
     - Medium
     - Not fixed. The architecture gives CLKB 250 MHz, and the test mode's CLKB period at ss, or a
       faster resolution near the threshold, stays listed as trim-search-timing.
     - None yet; listed as trim-search-timing.
   * - 31
     - A longer test-mode period and a later decision read add time to CI, which already runs near
       its budget.
     - Medium
     - The tm bench keeps 250 MHz. The trim bench's later read costs about 15 % a trial and saves
       the wide re-bisections that undecided trials caused, and noopiter saves about 13 % of every
       trim and trimdac run. The README gives the run times of the last clean run.
     - The clean-clone run named in the README.
   * - 32
     - A code applied just after the falling edge can change while sense enable is still high, and
       the tm bench no longer tests a code that settles only just before the rising edge.
     - Low
     - The tm bench applies each code as the search will. The logic's own code timing waits for
       the logic and stays listed as trim-logic-trial-timing.
     - tm at every corner.

The reviewer found no fault in running the trim benches with noopiter, and reported no fault of the
sign-off command.

6. Plan Review After the First Cut
==================================

The Fiedux Plan Design Review (section 4) reported six more cases once the first cut ran at every
corner. They are listed here under that review's numbers, 12 to 17, with the part of the design that
answers each and the test or run that covers it. Findings 13 and 15 concern the test-mode logic,
which is not built yet, and are covered by the next step's logic work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 12
     - CI did not fit a two-core machine: the first full run took 12,554 core-seconds before the
       model, the drawn column, the faults and the flow.
     - High
     - The access bench runs 8 cycles at reltol 1e-3, trimdac starts each code's bisection from a
       prediction, and the trim benches start their operating points with gmin stepping. No
       locked row, corner or sample count was reduced.
     - The clean-clone `.ci/run` at 6e52661: 12,116 core-seconds, with each bench's runs and run
       time in the README, section 6. The aim of 10,800 is listed as ci-time-aim.
   * - 13
     - The trim logic's clock, at 250 MHz on about 200 flip-flops, would spend most of the power
       budget, and the power bench would not show it.
     - High
     - Covered by the next step's logic work: the logic's clock passes the kit's clock-gate cell
       enabled by TM, and the power bench carries that cell on CLKB.
     - Next step: the power row with the gate cell, and the logic bench's check that no register
       changes with TM low. Listed as trim-logic.
   * - 14
     - The search nulls a kick from the other port, which a read with the other port quiet does not
       have.
     - High
     - Each amplifier's inputs see the other port's amplifier alike in the drawing, the trim bench
       drives the two sense enables from their own sources and measures each trimmed threshold
       with the other port firing and quiet, and the half-step unit centres the search's residual.
     - offset_trimmed on the extracted column at tt, ss and ff, both ports and both conditions
       (-2.35 to +1.59 mV).
   * - 15
     - A read in TM returned the previous trim word, because the word followed the falling edge.
     - Medium
     - Covered by the next step's logic work: the trim word and its select follow the read
       address taken at the rising edge, and only the code outputs wait for the falling edge.
     - tm at every corner checks DOUTB at a read's strobe time with the bench's own word; the
       logic bench's readout and reload come with the logic (trim-logic).
   * - 16
     - The specification's own rule script for LU.b and the wide-metal spacing is not built.
     - Medium
     - Not built as a script, because the sign-off command's DRC runs the kit's deck with those
       rules. The README, section 4, says so.
     - The pending list that CI prints (own-rule-script).
   * - 17
     - The amplifier drags the high bitline while it decides, with the reading port's wordline
       on, which could flip the read cell.
     - Medium
     - The access bench prints the read cell's lowest high node during the decision and the cell's
       trip point. The margin is at least 553 mV at the corners and 555 mV at the crossings, over
       the 150 mV that would make the wordline fall when the amplifiers fire, so the wordline stays.
     - access at every corner (README, section 2.1) and at every crossing (README, section 3).

7. Review of the Test-Mode Logic, the Model Bench and the Second Fault
======================================================================

The changes of this step to the plan were reviewed by a reviewer who read only the specification,
the plan and a list of the changes: the test-mode clock, the logic's timing constraints, the output
latches at power-up, the model bench's three decks and its place outside CI, the co-simulated
test-mode search and the second planted circuit fault. The table gives each case that the reviewer
showed, with the fix or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 18
     - The model bench's ten runs and the co-simulated search run outside CI, so CI does not make
       the model's parameters at each corner, and CI was at its time limit before them.
     - High
     - No fix in this step. A model run takes 320 to 400 core-seconds and the co-simulated search
       554 to 631 at tt, and CI without them is near its 12,600 core-seconds. Both rows stay on the
       pending list until a cheaper bench fits.
     - make model and make tm-search, recorded in the README; model_agreement, tm-search-in-ci and
       model-run-time on the pending list.
   * - 19
     - The trim word may settle 3.0 ns after the edge, which with the selector and driver could
       leave DOUTB past a read's 3.5 ns.
     - Medium
     - None: the latch, selector and driver together take 0.40 to 0.42 ns at ss (make model), so a
       word valid at 3.0 ns reaches DOUTB by about 3.42 ns. The routed word arrives 2.845 ns after
       CLKB at the flow's slow corner. The co-simulated search checks DOUTB at 3.5 ns with the
       bench's own logic delay, not the routed one.
     - flow_slack_slow; tm_search at tt, ss and ff.
   * - 20
     - The co-simulation's bridges are ideal sources into the analog blocks, and the decisions see
       no flip-flop input load.
     - Medium
     - Every output of the logic reaches its macro pin through a kit sg13g2_buf_1, as the bench
       buffers did. The decisions still see only the bridge, which is listed.
     - tm_search; tm-search-decision-load on the pending list.
   * - 21
     - DOUT has no defined state at power-up, and RSTN does not clear the output latches.
     - Medium
     - The datasheet states that DOUT is undefined until a port's first read. Every bench starts
       the output latches from stated states, and the model bench's read starts each latch against
       the data that it reads.
     - model_tran's start states; the logic bench's reset test, which checks outputs after two
       test-mode cycles.
   * - 22
     - A weaker cell barely moves the model's access time, so the second fault may not move a model
       figure, and bl_split at ss may not catch it.
     - Medium
     - The fault lowers port A's read current from 39.2 to 24.2 uA at ss, which moved the split at ss
       from 130 to 78.5 mV on a patched copy (access at ss), and with it the model's bitline split.
       The cellread bench catches it against 30 uA, the current that gives bl_split's 100 mV.
     - The fault bitcell_access_long, caught by cell_read_current.
   * - 23
     - The die deck's thresholds could be taken in TM, with the half step switched in, or lost to
       precharge.
     - Low
     - The bisection reads row 0, which has no cells in the die deck, with TM low, so the thresholds
       are a read's. The plates step as precharge lets go (Fiedux Design Failures, section 23).
       Four steps over +-43 mV leave each threshold within about 2.7 mV.
     - make model.
   * - 24
     - A second clock-gate cell on the pin registers would toggle outside TM without being on the
       power bench.
     - Low
     - The power bench carries the five clock-gate cells that the logic holds, each with its routed
       load, and prints 3.60 mW against 3.57 mW without them.
     - power at tt (pending, over 2.5 mW before the gates).
   * - 25
     - TM drives the clock gate's enable, and a TM change at a CLKB rising edge could pass a runt
       clock.
     - Low
     - The datasheet states that TM changes only while CLKB is low.
     - Datasheet, section 4.1.

8. Plan Review on the Drawn Column
==================================

The Fiedux Plan Design Review (section 5) reported thirteen more cases from runs of the landed
design at commit 41fbc16, from a review of the changed plan and from a held-out mismatch draw. They
are listed here under that review's numbers, 18 to 30. Findings 21 to 23 and 27 to 29 concern the
model bench, the co-simulated search and CI's time, and are covered by the next step's work on
running every configuration in CI; the table says so in each of those rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 18
     - The power bench printed 3.60 mW at tt on the drawn column against 2.5 mW, where the first
       cut's schematic met 1.91 mW.
     - High
     - The power bench prints each block group's share from supplies split in its own copy of
       the top level. The bitline capacitors are gone, the drag is returned by neutralisers on
       sense enable, and the column is compacted (Fiedux Design Failures, sections 29 to 33).
       Not met: the row stands at the figure of the README, with four attempts recorded.
     - power at tt, with its group shares in the README; the row stays on the pending list.
   * - 19
     - The bitline capacitors were thick-oxide MOS gates, neither sg13_lv devices nor the kit's
       capacitor, and they cut the split at ss.
     - Medium
     - They are gone. Every device of colrd is sg13_lv, and no capacitor remains on a bitline.
     - LVS of the drawn column (colrd.toml), and trimdac at the five corners and at ff, 1.32 V,
       -40 C.
   * - 20
     - The leakage row's pending reason blamed the sign-off command, which reads each
       out_of_reach entry as the file of one attempt's record.
     - Low
     - The locked row names doc/records/array_leakage_1.md to _3.md, which hold the three
       recorded cells, and the reason no longer starts with 'tool:'.
     - The sign-off run, which reports the row as unmet and out of reach.
   * - 21
     - CI leaves long/long.toml, with model_agreement, to make targets.
     - High
     - Covered by the next step's work, which runs every configuration in CI.
     - Next step.
   * - 22
     - CI time moves with the machine, about 2.1 times between two runs of one commit.
     - Medium
     - Covered by the next step's work. The README already gives each bench's time with the
       time of the rw run at tt from the same run.
     - The README's time table; next step.
   * - 23
     - One run of model_agreement gave no figure (ss sample 2, no operating point).
     - Medium
     - Covered by the next step's work on the model bench.
     - Next step.
   * - 24
     - The drawn column was 172.69 um tall, with about 26 fF of wire on each amplifier's sense
       enable and 16 to 27 fF on the output lines.
     - Medium
     - The column is redrawn at 30.00 by 121.25 um, with 22.9 fF on each sense enable and 10 to
       24 fF on the output lines. Fitting the cell's pitch still waits for a drawn array.
     - colrd.toml (DRC, LVS, colrd_trim_step) and power at tt.
   * - 25
     - The amplifiers' first budget needed Mc1 and Mc2 smaller than the offset allows.
     - High
     - Mc1 and Mc2 keep 18/0.2 um. The raw offset sigma at tt is 6.1 mV on port A.
     - trim at tt, ss and ff (offset_raw_mv, offset_trimmed_mv).
   * - 26
     - A lighter fn or fp moves the trim step past its limit.
     - High
     - The tail halves were sized again with each change of the input condition and the drawing
       (40, then 62 fingers), and each attempt ran trimdac at the five corners and at ff, 1.32 V,
       -40 C.
     - trimdac at every corner, colrd.toml's trimdac, and the crossings run.
   * - 27
     - The model's first budget was below its measured parts.
     - High
     - Covered by the next step's work on the model bench.
     - Next step.
   * - 28
     - The co-simulated test mode cannot run a search in 300 core-seconds.
     - High
     - Covered by the next step's work, which keeps it as a recorded run outside CI.
     - Next step.
   * - 29
     - The trim benches' savings of CI time were already spent.
     - Medium
     - Covered by the next step's work on CI's time. trimdac now reads its decisions 1.5 ns after
       sense enable, which costs time (Fiedux Design Failures, section 30).
     - The README's time table; next step.
   * - 30
     - A mismatch draw stepped by 6.04 mV from code 0 to -1 on port B at ss, and its trimmed offset
       fell to -3.88 mV.
     - High
     - Not fixed. The make carry target prints that step over 30 mismatch samples at tt, ss and ff,
       and the README records it. The units are not yet sized for matching at the carry, which
       stays on the pending list with the record.
     - make carry (recorded in the README); offset_trimmed in CI.

9. Review of the Neutralised Amplifier
======================================

Before the design work of this step, one reviewer who had no part in it read the specification,
the plan and a list of the proposed changes (bitline capacitors removed, cross-coupled neutralising
capacitors, the reading port's wordline falling at sense enable, the power bench's split, the
compacted column and the units sized for the carry), with the landed netlists for device sizes. It
ran four single-amplifier ngspice runs. The table gives each case that it showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 26
     - With the wordline cut at sense enable, the low bitline stops at 0.36 V, and the losing input
       device conducts through the always-on tail half until sense enable falls: +37.6 fJ in the
       amplifier against -20.9 fJ on the bitlines, a column at tt.
     - Medium
     - The wordline stays on to the falling edge. The same case on the kept amplifier cost 203 fJ
       a read, and a tail device turned off by the outputs still left 26 fJ (Fiedux Design
       Failures, section 33, attempt 4).
     - power at tt.
   * - 27
     - The power budget does not close with the neutralisers and the wordline cut.
     - Medium
     - The neutralisers kept are the ones on sense enable, not the cross-coupled ones of the
       proposal, which did not restore the trim (Fiedux Design Failures, section 29). The power
       row is not met; its shares are in the README beside the budget.
     - power at tt (pending).
   * - 28
     - The units cannot be sized to pass the 3.0 mV carry step over 30 samples: a unit of
       0.15/0.13 um has about 8.5 % current mismatch at ss, the carry switches 62 devices, and
       passing every sample would take units about 200 times larger. A sign-magnitude decode
       would switch one device there.
     - Medium
     - Not fixed. The carry is recorded by make carry, and the unit sizing or a recoded trim
       stays on the pending list.
     - make carry; offset_trimmed in CI.
   * - 29
     - The wordline cut lands after most of the drag, because its path is a stage longer than
       sense enable's.
     - Low
     - No cut is made. The read cell's lowest high node stays over 550 mV above its trip point
       (access at every corner).
     - access at every corner (cell margin).

10. Review of the Built Amplifier
=================================

After the design work, a second fresh reviewer read the specification, the plan, the first
proposal and a list of what was built (neutralisers on sense enable, 62 tail fingers, no wordline
cut, the compacted column with port A's stubs, the trim benches' sense-enable drive), with the
netlists and the trim benches for their sizes and single-run figures. It ran three one-device
ngspice runs. The table gives each case that it showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 30
     - Each neutraliser passes about 1.44 nA of gate current at ff, 1.32 V, 85 C while sense enable
       is low, which adds about 0.36 nA a bit to the array leakage row.
     - High
     - Not fixed. The leak bench prints 3.12 nA a bit against 2.74 nA before, and the pending row
       says what the neutralisers add. The kit's MIM capacitor from each input to sae (about
       1.4 by 1.4 um) passes no gate current but does not follow the pair's threshold over the
       corners as the MOS device does; it is the next candidate.
     - leak at ff (pending, out of reach).
   * - 31
     - The units are not sized for the major carry, so a sample with a carry step over about
       5.3 mV and its raw threshold just above it ends outside +-4 mV after the search (about
       0.3 % of amplifiers by the recorded spread), though the fixed draw of CI passes.
     - High
     - Not fixed; carry-unit-matching on the pending list holds the make carry record.
     - make carry; offset_trimmed in CI.
   * - 32
     - The power row is missed at 3.01 mW, and ctrl's sense-enable chain is still sized for the
       old column's load.
     - High
     - Not fixed. The chain's own capacitance takes about a fifth of sense enable's 1.69 pJ, so a
       smaller chain cannot close the row alone. The row stays on the pending list with its four
       attempts.
     - power at tt (pending).
   * - 33
     - trimdac reads 1.5 ns after sense enable, where the trim bench's comment says that the old
       amplifier at ss was still undecided 1.1 ns after it.
     - Medium
     - None needed: on the extracted column at ss, sf and fs the thresholds at codes -16 to +15
       read 1.5 ns and 2.1 ns after sense enable differ by 0.05 mV at most (a scratch deck of the
       trimdac stimulus). The trim bench read 1.5 ns after sense enable at ss found the same 60
       codes as at 2.1 ns.
     - trimdac at every corner.
   * - 34
     - The crossings at low supply and high temperature were not run.
     - Medium
     - make crossings ran on the tree of commit 99df815 and ended SIGNOFF PASS (README, section 3):
       the smallest range is +33.3 mV at ff, 1.08 V, 85 C and the largest step 2.92 mV at ff,
       1.32 V, -40 C.
     - make crossings.

The reviewer found the neutralisers' mismatch (about 0.1 mV on the raw sigma), the writing port's
load on the reading port, the test mode's common-mode kick (60 to 90 mV upward) and the sense-enable
delay at ss (about 15 ps more) closing.

11. Decision Residue in the Test-Mode Search
============================================

One case was found after the neutralised amplifier landed, by a search on transistors at the
test clock.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 35
     - At ss a decision leaves sp and sn apart through the 2.0 ns low phase, so the search drifts.
     - High
     - sp and sn reset to VDD in reset.
     - tm_column at ss; make tm-column at sf.

12. Review of the Decoded Trim
==============================

One fresh reviewer read the specification and the plan of the decoded trim (the code split into two
unit groups a side and one extra unit, so that the step from -1 to 0 switches one unit a side) and
ran its own ngspice decks on the schematic. The table gives each case that it showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 36
     - The layout script did not build the decoded amplifier: its lookup by name prefix took the
       precharge devices Xpa1 to Xpa3 and Xpb1 to Xpb3 for side p's trim units.
     - High
     - The units match a full name pattern, and the drawing places every decode gate, inverter and
       unit.
     - make layout; signoff run of colrd (drc, lvs, faults).
   * - 37
     - NAND and NOR gates driving the unit groups directly give a pull-up or pull-down that differs
       with the code, and trimdac's span grew by 1.2 to 1.5 %.
     - Medium
     - An inverter sized 0.15/0.3 um per unit drives each group behind small decode gates; the span
       on the schematic at tt matches the by-bit drive within 0.05 mV a step.
     - trimdac at every corner.
   * - 38
     - Under the decode the carries that switch the most units are +7 to +8 and -9 to -8, which the
       carry record did not watch.
     - Medium
     - benches/carry.sp records the steps from -1 to 0, +7 to +8 and -9 to -8 on both ports.
     - make carry.
   * - 39
     - The step from -1 to 0, one unit a side, is about 7 % below the mean step on the schematic.
     - Low
     - None needed: a smaller step there narrows no range and leaves the largest step elsewhere;
       the search's half-step unit still centres its residual.
     - trimdac (carry_minus1_mv); offset_trimmed.
   * - 40
     - After the decode, bit 4's input inverter, still 2.4/4.8 um, loaded the test-mode bench's
       shared buffer so that bit 4 reached the amplifiers after sense enable at ss and sf (found
       by the clean-clone CI run, not by the reviewer).
     - High
     - The input inverters of bits 3 and 4 and their complements are 0.6/1.2 um.
     - tm at every corner.

13. Residue at the Test Clock
=============================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 41
     - At ss the 2.0 ns test-clock low phase leaves about 1.2 mV of the last decision on the
       bitlines at the next sense enable.
     - High
     - Minimum test clock 8.0 ns, 4.0 ns low.
     - tm_residue at ss and sf; tm_column at ss.
