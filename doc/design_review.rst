Design review
=============

The plan was read against the specification before any circuit was drawn, and a second set of cases came later from a reading of the plan alone. Every case that held is kept below with its fix and the test or run that covers it. Severity follows the finding: serious cases break function or sign-off, minor ones cost margin or clarity.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The write drivers followed D for the whole high phase, so a host that moves D just after the edge wrote the next word's data.
     - serious
     - A data flop in each write driver takes D at the rising edge.
     - pattern bench, which moves A and D in the middle of the high phase and just after the falling edge, at every corner at 1.0 V and 1.8 V
   * - The end of a write was timed by the falling edge, so the next address could pulse a second row while the drivers still held the bitlines, and the precharge could open under a raised wordline.
     - serious
     - The cycle is self-timed. The cycle flop is cleared from the replica wordline, the wordlines fall with it, and PCHB stays high until the replica is low again.
     - pattern bench, which moves A within each cycle and reads back both the row written and the row the address moved to
   * - The CPU budget of CI did not close.
     - serious
     - Only the pattern bench writes through the pins, the other whole-macro benches preload the array, transients use KLU, bypass and trtol=1 with a 1 ns step, and CI runs at most five whole-macro runs at once.
     - the timed first pattern run and the CI wall time, in the README
   * - The loop bench could not tell the sign of the loop, so swapped OTA inputs passed both stress_loop rows.
     - serious
     - The loop script unwraps the phase from the lowest frequency, requires negative feedback and a gain above one there, and prints the operating-point drop only when the same run shows the sign right.
     - tests/test_loop.py with a swapped-sign loop and a phase past -180 deg; the planted OTA fault is not built yet
   * - The self-test bench could never fail around a fault-free model.
     - serious
     - The bench is to wrap the model in its own faulty memory and compare with ``!==``.
     - not built yet, listed in signoff/pending
   * - With WE and WLEN together the bitline that should stay high floated and was drained through the read stack.
     - minor
     - The write driver holds the other bitline at VDD, and WLEN waits four gate delays after the cycle starts while WE does not.
     - pattern bench at ff 1.8 V and fs 1.0 V
   * - A read longer than the high phase showed as stale data.
     - minor
     - No step of the cycle waits for the falling edge, and the access script counts a read that is wrong or unsettled before the next rising edge as an error.
     - tests/test_pattern.py, pattern bench
   * - The plan overstated read isolation, since Q follows NL through NL2.
     - minor
     - The read ratio is NL1 against AXL, as in a 6T cell.
     - margins bench (SVNM and SINM)
   * - The access budget did not add up with 0.18 um pull-ups at ss.
     - minor
     - The target is 20 ns inside the 30 ns limit.
     - access_time row at ss 1.0 V 0 C
   * - The read current was stated at the wrong corner.
     - minor
     - The budget is stated at fs 1.0 V 70 C.
     - bitline_split row at every corner
   * - The planted wordline fault was aimed at a row that could not see it.
     - minor
     - SAE and the end of the cycle come from the replica wordline.
     - access_time row; the fault itself is not built yet
   * - Retention at 0.8 V could not be set through the header.
     - minor
     - The retention bench steps VDD to 0.8 V in standby and back.
     - retention bench
   * - The self-test wait was not tied to the header's pull-down of VDDA.
     - minor
     - The VDDA divider draws at least 30 nA for each pF on VDDA, and the stress bench takes the drop after the 256-clock wait.
     - stress bench (drop_mv, least and greatest over the window)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The sense amplifier's offset was only a budget, and with the replica tracking the wordline rather than the cell current the split at SAE could fall below the real offset at a skewed corner.
     - serious
     - A mismatch bench finds each sample's offset by bisection, and the bitline split at SAE in every pattern read is held above the offset limit.
     - sa_offset row (30 samples, every corner) and bitline_split row (every corner at 1.0 V and 1.8 V)
   * - With one word a row, neighbouring bits always hold the same value under all-zero and all-one backgrounds, so a short between them escapes the self-test.
     - serious
     - The March C- is to run with the backgrounds 5555, 3333, 0F0F and 00FF and their inverses, and the self-test bench is to carry a coupling fault between two bits of one word.
     - not built yet, listed in signoff/pending
   * - With STRESS low and VREF still applied, the OTA's input pair and diode load could conduct from VDD into the clamped pass gate.
     - serious
     - STRESS low also pulls the OTA mirror gate to VDD and opens the mirror's diode connection, since the pull-up alone fed the input pair into the clamped pass gate.
     - standby bench, which holds VREF at 0 V and then at VDD - 150 mV and judges both windows
   * - Sixteen rows at every corner would take CI past its cap.
     - serious
     - At every corner but the typical supply the pattern bench writes and reads rows 0, 5, 10 and 15, which toggle every address bit, and their next rows. All sixteen rows run at tt 1.2 V. ``make pattern-all-rows`` runs all sixteen at every corner before a release.
     - pattern bench, stimulus from scripts/sequence.py, ``make pattern-all-rows``

Review of the first cut
-----------------------

The landed first cut was read as netlists and as waveforms of pattern runs at ss and sf 1.0 V 0 C, and single bench runs were timed. Every transistor row was met on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Read access had almost no margin at the slow-pfet corner, 26.0 ns at ss and 28.8 ns at sf 1.0 V 0 C against 30 ns, with the bitline settled long before SAE.
     - serious
     - The cycle and address flops take the CLK pin and end in a NAND set latch, so ACT rises about 1.5 ns after the edge. WLEN waits for PCHB itself instead of a fixed delay. The SAE delay follows the nfet corner through a MOS load and ends in tapered drivers with a 0.9 ns edge. The decoder has predrivers, so it settles before WLEN.
     - access_time_corners row, every corner at 1.0 V on the extracted array, worst 18.0 ns at sf in the CI run
   * - CI could not land on a two-core machine, about 350 CPU-minutes.
     - serious
     - The idle benches step at up to 10 ns, with Gear's method where they take a supply current. The pattern bench runs with trtol=3. The loop bench uses KLU and 10 points a decade. The macro benches simulate the extracted array with its coupling capacitors grounded. CI runs as many simulations at once as the cores and 4 GB a run allow.
     - recorded comparisons and the CI run-time table in the README; CI still took 171 to 207 CPU-minutes in two runs, listed in signoff/pending as ci_cpu_budget
   * - No run showed a weak cell writing within the self-timed pulse.
     - serious
     - A bitcell bench with mismatch drives the cell through the row's own gate and driver with a WWLEN pulse of a stated width, 10 ns at ss and sf and 4 ns at tt, ff and fs, about twice the slowest flip there. The pattern bench holds every WWLEN pulse at least that wide.
     - write_pulse_failures rows (30 samples, every corner at 1.0 V, 0 and 70 C) and write_pulse_width rows
   * - The bitcell's schematic gave one sizing note for ten devices.
     - minor
     - Each device has its own reason beside it.
     - cells/bitcell.sch, netlist unchanged
   * - The crossings had not been run.
     - minor
     - Each block's shortest bench was run once at ss 70 C, ff 0 C at 1.0 V and with the header's resistors skewed against the transistors.
     - doc/crossings.rst; the loop bench at ff 1.6 V 0 C gave no figure, and the least WWLEN pulse at ss 1.0 V 70 C was 9.0 ns against the 10 ns stated for ss at 0 C, both listed in signoff/pending
   * - ``make pattern`` printed nothing for 17 to 26 minutes.
     - minor
     - It says what it runs and about how long it takes, and ends with the table of its figures.
     - ``make pattern``

Margin review
-------------

The macro met every row when its periphery netlists, benches, scripts, model, self-test and layout were read again with our own runs beside them. This reading looked for rows held only under the conditions that the benches happened to make. Figures below are from single ``signoff sim`` runs outside CI on the extracted array with the schematic periphery, unless the test column names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The stress drop was judged only in the 80 ns in which the array idled, and the stress writes flipped 8 of 16 cells. With whole rows flipping and the drop taken through every access, ff 1.8 V read 189.9 mV against 190 mV.
     - serious
     - The stress sequence writes inverse words into rows 3 and 12 and back and reads them, all in stress mode, and stress.py takes the least and greatest drop from the end of the wait to STRESS falling. The header has 7.2 pF of MIM decap in place of 1.8 pF and a 40 uA load on VDDA in stress mode, which keeps the pass device's pole clear of the crossover and damps the rail after a write.
     - stress_drop and the project row stress_drop_aim (125 to 175 mV) at every corner at 1.6 and 1.8 V, stress_drop_mismatch_aim with 30 samples, tests/test_stress.py
   * - The reference divider drew 13 uA through the stress bench's 1 kOhm source, so 13 mV of the drop belonged to the bench, while the loop bench drove VREF from an ideal source.
     - minor
     - The reference divider has ten times the resistance, so VREF's input resistance is about 1.25 MOhm, and both benches drive VREF through 1 kOhm.
     - stress and stress_loop benches; the datasheet gives the input resistance and the tester's source resistance
   * - The loop bench gave no figure at the ff 1.6 V 0 C crossing, since its operating point fell back on gmin stepping and lost the cells' nodesets.
     - minor
     - The drop comes from a settled transient of the same circuit, and the loop gain is taken at Newton's point, which loop.py holds within 0.2 mV of the settled one. The loop's mismatch samples run the transient alone.
     - crossing run in doc/crossings.rst (68.1 deg), tests/test_loop.py
   * - The rail's settling after STRESS rises was stated from runs at 1.0 and 1.2 V, where stress mode is not specified.
     - minor
     - stress.py measures the time until the drop stays within 10 mV of its value at the first access.
     - project row stress_settling, at most 5.12 us, every corner at 1.6 and 1.8 V
   * - With the 50 ns cycle at ss and sf 0.95 V a write had no WWLEN pulse of its own and 96 of 224 bits read wrong, since a write cycle ran through about twenty pull-ups of 0.18 um pfets near threshold.
     - serious
     - The flops and NAND gates have 0.15 um pfets, the WE path lost two gates, reads end when SAE fires, and the write chain's first stage is an nfet stack into MOS loads. At sf 0.9 V the span from the edge to the precharge fell from 195 to 125 ns, which is not yet enough.
     - project row pattern_errors_0v9 at ss and sf 0.9 V, open in signoff/pending with its best figure
   * - The datasheet offered a 50 ns cycle that no run had measured.
     - serious
     - A cycle bench writes a word and reads it back at each of a falling list of periods, and the least cycle is the shortest period down to which every write had its own WWLEN pulse and every read was right.
     - project row least_cycle, at most 40 ns at ss and sf 1.0 V 0 C, tests/test_cycle.py
   * - Power had 4% of margin before the periphery's wires are drawn.
     - serious
     - CLOCK pulses only in writes, WLEN and WWLEN enter the four low predecode lines instead of sixteen row gates, and the SAE and IDLE drivers are trimmed. The power bench drives each block from its own supply source and prints each block's power beside the total.
     - project row active_power_margin, at most 34 uW at tt 1.2 V, tests/test_supply.py and tests/test_top.py
   * - The faster cycle end took the least WWLEN pulse at ff 1.0 V to 3.78 ns against 4 ns.
     - serious
     - The end chain runs in writes only, and its first stage is a NAND2 into two MOS loads, so its delay follows the nfet.
     - write_pulse_width_fast row
   * - The write-pulse bench held its bitlines 6 ns after the enable fell and loaded the wordlines with 12 fF of wire, while in the macro WE falls with WWLEN and WL7 carries 26.4 fF.
     - minor
     - The bench drives the column's own write driver and precharge with WE falling with WWLEN, the row's own NAND2 and driver, and the extracted wire on both wordlines.
     - write_pulse rows at every corner with 30 samples, and the ss 1.0 V 70 C crossing in doc/crossings.rst

Checks review
-------------

The macro met every row, and this reading asked whether each check would see a failure. It planted slips in the self-test and the model and traced which rows and cells the benches never looked at. Figures below are from single ``signoff sim`` runs outside CI unless the test column names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Four one-line slips in the self-test passed its bench with no failure: 3333 typed as 5555, 0F0F as 0000, 00FF as 0FFF, and elements 1 to 4 all run downwards. The bench had one coupling fault in one direction, its one short was found by 5555 alone, and every other case failed in background 0000.
     - serious
     - The bench's faulty memory carries 20 faults, each first found at its own address and background: stuck-at 0 and 1, both transition faults, the four idempotent coupling faults with the aggressor below and above the victim, an inversion coupling fault, a decoder fault, an X read, and a short for each background (bits 0 and 1, 0 and 2, 0 and 4, 0 and 8, and the old 4 and 5). Every fault runs in normal and stress mode beside a clean memory.
     - bist_bench, 609 checks. The four slips, each run once on a copy, failed 8, 8, 8 and 20 checks, and the planted descending elements 30. Planted fault background_3333 in CI.
   * - The stress wait was checked as a range, so a self-test that waited 255 clocks passed.
     - minor
     - The first access in stress mode must be sampled exactly 258 clocks after STRESS rises: the edge that raises STRESS, the 256 clocks of the wait, the edge that drives CEN low and the edge at which the macro samples it.
     - bist_bench; a wait of 255 clocks on a copy failed 21 checks
   * - The antenna check after detailed routing was never read.
     - minor
     - flow.py reads the last check after the last route and its counts in the log, which must agree, and prints the nets still violating after repair.
     - project row bist_antenna_violations, tests/test_flow.py
   * - The model's split at SAE ran 17% above the extracted macro's at tt 1.2 V (849 against 728 mV), and its sense time sat at a 400 mV clamp, so halving the cell current left the access agreement at 1.74%. At fs 1.0 V 70 C its split was 361 mV where the pattern runs' least was 285.6 mV.
     - serious
     - The cell's current starts where a cell driven by the path run's own wordline has taken the same charge, the read current is the extracted cell's, the bitline load is taken over its read swing to VDD / 2, and BLB falls by the charge that the other half takes. The sense time follows the split through six amplifier runs from 40 mV to VDD, with no clamp.
     - project row model_split_agreement, 0.83% at tt 1.2 V and 1.18% at fs 1.0 V 70 C in CI, tests/test_model.py
   * - A rail held at 0.5 V in stress mode kept its data in the model, because the model checked retention only at a pin event while the rail decayed between events. A write with CEN unknown left the memory as it was.
     - serious
     - The model keeps the rail's least value since the last check and tests it at every clock edge and every STRESS, VREF or VDD event. A write whose CEN or WEN is unknown spoils the addressed word, or every word if the address is unknown too.
     - five checks in the model bench (model_check_failures 0 in CI); each fix reverted on a copy failed its checks
   * - The short pattern sequence never read rows 2, 3, 4, 7, 8, 9, 12, 13 and 14, and the pattern bench saved no cell node, so a write or decode disturb of those rows would pass.
     - serious
     - The preload check also writes every real cell's nodes at the last timepoint, and pattern.py compares them with the preload and the writes, as the stress bench does. Its bit errors are the wrong reads and the wrong cells together. The retention bench does the same.
     - pattern_errors and function_typical at every corner and supply, retention_0v8, tests/test_pattern.py
   * - The preload check read each node at t = 0, which uic makes equal to its .ic, so it could not see a cell lost before the first access.
     - minor
     - The check also reads every preloaded cell just before the first clock edge and requires half the supply between its two nodes in the preload's direction. The drawn array's own standby bench, which has no clock, reads them at its end.
     - every whole-macro bench and array_standby, tests/test_preload.py
   * - No bench stated or checked the setup and hold of CEN, WEN, A and D, while the self-test changes CEN one clock edge after the macro samples it low.
     - serious
     - A pin timing bench holds the control, the row decoder with its replica and the sixteen write drivers with the array's lumped loads, and sweeps each input's move across the clock edge, one run a point, at ss and sf 1.0 V 0 C, ss 1.6 V 0 C and ff 1.8 V 70 C. The datasheet states one set of values for the whole supply range and a tighter one at the test supply, each with 20% or at least 0.1 ns of margin, and the self-test's flow constrains its outputs to the macro with the test supply's set.
     - 24 project rows on pin_timing, all met in CI, tests/test_pin_timing.py; ``make pin-window`` at sf 1.0 V with every input held only through its stated window, 0 bit errors; the flow's hold slack of 0.208 ns with the test supply's set
   * - CI took 166 CPU-minutes against the 150 that let it land within 120 minutes on two cores, with the column row and the header still to be drawn.
     - serious
     - The margins sweeps step 2 mV, the stress, retention and standby inputs move once a cycle with the falling clock edge, the stress bench steps up to 100 ns through its settled wait, the cycle bench stops at 24 ns and the model's load deck steps up to 0.25 ns, each compared once with the bench it replaced (README, Run time). Looser tolerances on the pattern bench moved the least WWLEN pulse by 10 to 24% and were not kept.
     - the CI run of b694690 took 170 CPU-minutes for the sign-off and 172 in all, so ci_cpu_budget stays open in signoff/pending with this fifth attempt
   * - Grounding the extraction's couplings reads optimistic only where a floating bitline sits beside a falling one, which the checkerboard never makes.
     - minor
     - A word of all zeros and one of all ones were read on the coupled and on the grounded extraction at fs 1.0 V 70 C. The least split was 283.4 mV coupled against 298.0 mV grounded, 5.2% apart, and the README records it beside the checkerboard comparison.
     - ``make read-split-coupled``, once, outside CI
   * - The datasheet called the extracted figures corner figures, while the extraction is nominal at every corner.
     - minor
     - The datasheet says that a corner's cap setting selects the kit's models and not the wiring.
     - datasheet
   * - The datasheet's "every read has at least eight times the offset" set a split of matched cells against a mismatched offset. A column of 30 mismatched cells with the macro's read timing at fs 1.0 V 70 C split 98.4 mV at least, and its mean minus three sigma was below zero.
     - serious
     - The claim is gone, and the datasheet gives the weak cell's split. A fix is not chosen, and the read of a three-sigma weak cell at fs stands open.
     - ``make read-split-weak-cell``, once, outside CI; open in signoff/pending as weak_cell_read_fs
   * - The datasheet said that the model turns data X below 0.8 V of rail, which it did only at a pin event. The reset test's comment counted 34 output bits where there are 33.
     - minor
     - The model now does what the datasheet says (above), and the comment counts 33.
     - model bench check stress_rail_retention, bist_reset

Review of the supply's low end
------------------------------

The plan for the supply's low end was read before this work, and four findings on a gated ground for the periphery came out of it (33 to 36 below). The work itself answered a review of the landed macro that asked for a shorter cycle at the slow-pfet corners, no word written by a missed edge, and four smaller repairs. Figures are from the CI run of commit a0f9776 unless the test column names a single run outside CI.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A gated periphery ground drifts up for microseconds after CEN rises, so the cycle flop's ungated reset inverter draws 8 to 60 uA of crowbar current; moved to VSS, nothing holds the cycle flop, and a wake with CLK high can set ACT and write an unknown word.
     - serious
     - Not built here: the gated ground belongs to the light-sleep mode, which comes after the drawn blocks. The plan now asks for isolation at every boundary from the footer's own control, the reset held through wake-up and a wake-done delay, and a wake bench that starts with the gated nodes at VDD.
     - none yet, no gated ground exists
   * - Short pull-ups cannot reach the line drivers: WE, SAE, PCHB and the replica stay ungated and off in standby, so at 0.15 um they alone would leak about 2 uA.
     - serious
     - Every line driver, the replica, the row drivers and the predecode buffers keep 0.18 um pull-ups. 0.15 um pull-ups went only where the output is high in standby (two new cells for the return) or narrow. WWLEN takes WE itself, WE follows ACT by two gates, the replica follows WL, the enables drop by DONEB at once, and the write's end is timed by a narrow, long nfet stack.
     - stage budget below; standby_half 0.983 to 0.986 uA against 1 uA; least_cycle rows
   * - The wake-up was budgeted at the easy corner.
     - medium
     - Not built here, with the light-sleep mode.
     - none yet
   * - The gated standby budget and its bench.
     - medium
     - Not built here, with the light-sleep mode; the standby bench still stops before a gated ground would settle.
     - none yet
   * - The address and data flops took every rising edge, also one that the cycle flop lost because a cycle still ran, so a write in progress moved to another row part way through. A drooping rail or a fast clock corrupted other words.
     - serious
     - A latch open while CLK is low holds READY (no cycle running and the precharge on) and CEN, and its output enables the slave of every input flop, so an edge that the cycle flop does not take changes no flop. CLOCK pulses only for an accepted write. The cycle bench ends with an overrun segment under the least cycle that writes all sixteen rows and reads each, and counts every cell that differs at the end from the preload with the accepted writes.
     - overrun_cells_changed 0 at ss and sf at 1.0, 0.95 and 0.9 V with 16 to 24 of 32 edges lost; without the gate 160 cells at sf 1.0 V with the 12 ns overrun (single run outside CI)
   * - The self-timed cycle ran through about twenty pfet rises in series, so the access and the cycle doubled for every 50 mV under 1.0 V at the slow-pfet corners, and the 50 ns cycle failed at 0.9 V.
     - serious
     - Third attempt (doc/failures.rst): WE's delay and the WE-on stage gone, enables dropped by DONEB, SAE driven from its timing gate, the write's end timed by an nfet stack, 0.15 um pull-ups on the return stages only.
     - pattern_errors_0v9 136 bits at ss and 184 at sf; least_cycle 32 ns at ss and sf, least_cycle_0v95 55 ns, least_cycle_0v9 100 ns at ss, over 100 ns at sf; access_time_0v95 49.5 ns, the 50 ns reads lost an edge; all open in signoff/pending
   * - The README's block diagram had slid below the open items.
     - minor
     - The README opens with what the macro is, its block diagram and its results, in that order.
     - README
   * - The release run had last run on circuits since changed.
     - minor
     - make pattern-all-rows runs its ten points JOBS at once and judges each point on the rows stated at it; it ran on the circuits of the CI commit.
     - README, Release run: 0 bit errors at every corner at 1.0 and 1.8 V
   * - make pattern, the README's main command, stopped with Error 1 and no table, because signoff sim judges at tt 1.2 V rows that are stated at 1.0 V.
     - minor
     - scripts/run_rows.py judges, from signoff's own table, only the rows stated at the run's point; make pattern prints the table and exits with that judgement.
     - tests/test_run_rows.py; make pattern exit 0 in a run outside CI
   * - The power bench wrote and read rows 0 to 3 only, so two address bits never moved.
     - serious
     - The bench's accesses cover all four address bits, each written word is the inverse of the last, so each write flips its row, and each read turns every output.
     - active_power_margin 36.47 uW, open in signoff/pending; active_power 40 uW met
   * - A write cycle's WL rose before WWL and each cell drew its read current from the held bitline; a CLOCK edge from a predriver and an SAE without its MOS load were tried for power.
     - minor
     - GO holds WL until WE in a write; CLOCK and SAE keep their drivers (doc/failures.rst).
     - power runs outside CI
   * - A setup violation of CEN at ss 1.0 V left the cycle flop between the rails for 80 ns in the pin timing bench, and the overrun gave a runt ACT of 0.74 V.
     - serious
     - Open: the pin timing script counts such a capture as bad rather than failing the run; a flop that resolves faster is not yet built.
     - pin timing rows all 24 met in CI; doc/failures.rst
   * - With the clock gate, the slow-wordline fault lost the read's edge behind the slow cycle before it, and the model bench stopped with an error instead of a slow access, so CI on d9bfbaf missed the wordline_pullup_model fault.
     - serious
     - The model's path deck saves the cycle flop, and a read whose edge it did not take counts as a read that never completes.
     - tests/test_model.py; wordline_pullup_model caught in CI on a0f9776, 1,053 ns at ss 1.0 V against 30 ns
