Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix that stands.

Preload by .ic stalled the whole-macro operating point
  The first whole-macro transient with the array preloaded by ``.ic`` spent more than five minutes in gmin stepping before its first timepoint, and a plain ``op`` ignored the ``.ic`` values and left every cell at its metastable point. ngspice holds ``.ic`` nodes only in the transient's own operating point. The array generator now writes the preloads as ``.nodeset``, which both analyses honour, and the operating point of the macro takes about two minutes.

The cycle flop could start a cycle at time zero
  With the preload in place the operating point chose a state for the cycle flop at random, and in one run row 0 was written before the first clock edge. The benches now set the cycle flop's master and slave to idle by ``.nodeset``.

``.if`` on a parameter aborted ngspice with the kit's models
  A bench that picked its stimulus with ``.if (vdd == 1.2)`` ran alone but stopped with a fatal error once the kit's model files were included. The pattern stimulus now places both sequences in series on every pin and a parameter sets the unused one to zero.

Reads that did not toggle Q gave no access time
  In the first corner sequence half of the reads returned the same word as the read before, so those reads could not show their access time. The reads are now ordered so that nearly every one toggles every output.

Sense amplifier pfets too long to restore the high output
  At 1.0 V the 0.3 um cross-coupled pfets could not restore the high side, and an output latch of NOR2s with series pfets made SAE to Q 5.75 ns at ss. The pfets are now 0.18 um and the output latch has direct pull-ups, which gives about 3.4 ns.

Output latch loading gave the sense amplifier a memory
  The StrongARM outputs first fed a NAND2 latch directly, and its load depended on the stored Q. That gave a systematic offset of 6 mV or more that followed the previous read. The outputs now drive identical inverters.

First sense amplifier missed its offset budget
  The first sizing gave a 3-sigma offset of 63 mV, dominated by the cross-coupled nfets at 1/0.15. Those are now 2/0.3 and the input pair is 4/0.5, which gives about 30 mV.

Write margin missed at fs
  With minimum-width write access devices the write margin at fs 1.0 V was 28.7 mV at 0 C and 33.1 mV at 70 C, mean minus three sigma over 30 samples, against the specification's 100 mV. The slow write access could not pull the stored one down against the fast pfet. AWL and AWR are now 0.84 um wide, which gives 173 mV at the same corner and halves the sigma. WWL is low in a read, so the read margins did not move. A longer pull-up gained less and cost SVNM.

Cells lost their preload to gmin stepping
  At ss 1.0 V the whole-macro operating point fell back on gmin stepping, which dropped the nodesets. Row 1, which the short sequence only reads, came up with one cell flipped and read back wrong, although no write had touched it. The whole-macro benches now start with ``uic`` from the preload, the charged array rail and an idle cycle flop. That also saves the two minutes of the operating point. The header's loop bench keeps its operating point, and sets the header's own nodes by nodeset as well, because without them the same fallback left every cell at its midpoint.

Access time over the limit at ss
  The first control took 33 ns from the clock edge to Q at ss 1.0 V 0 C, against the specification's 30 ns. Rising edges through 0.18 um pfets at that corner carry about a tenth of the nfet's current, and the path had four inverters of SAE delay that the bitline split did not need. SAE now follows the replica after two inverters, the write wordline is decoded beside WLEN instead of after it, the row driver's pull-up is 8 um wide, and the cycle flop's output stack is 4 um wide.

Header loop with a weak diode switch
  The first OTA closed its diode connection through a pfet switch, which barely conducted at 1.6 V with the diode node near 0.5 V. The mirror pole fell to about 15 kHz and the phase margin to 27 to 31 deg, and at sf 1.6 V the OTA ran to its rail. An nfet switch with a wider mirror and pair fixed it.

Standby path through the disabled OTA
  Pulling the mirror gate to VDD in normal mode was not enough while the diode connection stayed closed. The pull-up then fed the input pair, which conducted into the clamped pass gate, 263 uA at ff 1.8 V 70 C with VREF applied. An nfet switch gated by STRESS now opens the diode connection in normal mode, and the header draws about 1 nA.

Replica row drew read current
  The first power run at tt gave 51.7 uW against the specification's 40 uW. The supply current showed about 0.8 mA for as long as the wordlines were high, in reads and writes alike. The replica row's bitlines were tied to VDD, so its sixteen cells, which store zero, each drew their read current through AXL and NL1 while RWL was high. The replica's bitlines are now tied to VSS, which keeps the gate load on RWL and draws nothing.

Preloads did not reach the extracted array
  With the drawn array in the whole-macro benches, every run stopped at ngspice's ``.ic syntax error`` on ``xmacro.xarray.xr0c0.qb``. The extraction is flat, so a cell's node is ``xr0c0_qb`` inside the array. signoff renames a schematic path onto the extracted nets only where the extracted cell sits at the top of the deck, as the loop and array standby benches have it, and the macro holds the array one level down. spice/array.py now writes the macro's preloads with the extracted names, and a generated control block echoes every preloaded node's first value, which scripts/preload.py compares with the preload before any figure is taken.

Unnamed dummy nodes in the extraction
  The replica and edge cells are symmetric, so the extraction could not tell their Q from their QB and left both unnamed. The standby bench of the array failed on ``xarray.xreplica0_qb``. The array script now labels those nodes in the top cell (``xleft0.q`` and the like), and they extract as ``xleft0_q``.

Supply current rang with a 10 ns step
  The idle benches were made cheaper by letting the step grow to 10 ns where nothing moves. In single runs at ff 1.8 V 70 C on the schematic array the standby current then read 0.495 uA in its first window against 0.175 uA with 1 ns steps. The source current alternated by about 79 uA from one timepoint to the next, the trapezoidal rule's undamped ringing, and the window's end points caught one sign of it. The standby and power benches now integrate with Gear's method, which read 0.173 and 0.176 uA in the same run.

Loop bench five times slower on the extracted array
  In single runs at tt 1.8 V the header's loop bench took 127 CPU-s with the extracted array against 24 s with the schematic one. Its 13,800 wiring capacitors filled the matrix, and the default sparse solver took 34 s for the operating point and 31 s for each AC sweep. The bench now uses KLU, which brings the run to 28 s, and 10 points a decade, which moved the phase margin by 0.08 deg.

Layout rule and LVS slips
  The first cell had 0.18 um between the QB pad and the wider 0.25 um MPL gate, under the poly spacing rule, so the wide gate now starts at the pad. Magic refuses a ``/`` in a label, so the top-cell labels of inner nodes use ``.``. One LVS run failed on the estimated wire capacitors because the LVS schematic was older than the netlist without them, and its make rule now depends on spice/array.spice.

Reads late after a write at sf
  The first faster control gave two bit errors at sf 1.0 V 0 C. The cycle's end ran through 1 um pull-ups into large drivers, so WL fell 17 ns after ACT and CLEAR was still high at the next edge. The WLENB, WWLENB and WEB gates are now paired NAND3s with 2 um pull-ups, and IDLE comes from two NOR2s.

Decoder slower than the new WLEN
  Once WLEN waited only for PCHB, a changed address let WL rise up to 1.7 ns after RWL, and the split at SAE fell to 543 mV at ss and 243 mV at fs. The address and predecode lines now have predrivers, and the flops' latch stacks are 2 um wide.

SAE delay set by pfets
  The delay from RWL to SAE was 2.5 times longer at ss than at fs, while the bitline discharges at about the same rate at both. A MOS load on the first stage now makes that delay follow the nfet corner, and tapered drivers give SAE a 0.9 ns edge at ss.

Power over the limit with the faster control
  With the faster control on the extracted array, single power runs at tt 1.2 V read 39.6 uW with coupling capacitors and 40.13 uW with them grounded, against the specification's 40 uW. The trimmed control reads 38.5 uW in CI. The control's drivers alone added about 0.85 pJ a cycle. One driver each came off PCHB, WE and SAE, one SAE predriver went, and the drivers' pull-downs are 2 um instead of 4 um, since only the ends of a cycle fall through them.

Write bench with an ideal row driver
  The first write-pulse bench drove the wordlines through a fixed 33 kOhm, which is too weak near the top of the swing and gave 2.5 ns flips at fs 70 C against 0.4 ns with the real driver. The bench now drives WL and WWL through the row's own NAND3 and driver. The bitlines are also restored high before a pulse and released 6 ns after WWLEN falls, since a bitline switched just before the pulse was still at 0.45 V at sf 0 C.

Model read path too slow to run with the whole array
  The model's first control-path deck drove the extracted array itself and took 268 CPU-s for 200 ns at tt 1.2 V, five times what the whole macro takes for the same read. The path deck now drives lumped loads that a separate deck measures on the extracted array, and takes a few seconds.

Array loads measured by currents into floating nets
  The first loads deck pushed a set current into each floating net in turn. The nets did not start at their initial values, PCHB ran up to 6 V and coupled into the bitline, and no span could be timed. Each net now sits on its own source, which steps it in its own window, and the load is the charge that the source gives over the step.

Model split from a constant read current
  With the cell's current held at its value with the bitline at VDD, the model's split at SAE was 1,074 mV at tt 1.2 V against 779 mV on the macro. The model now lowers the current as the bitline falls, through the value taken at VDD / 2, which gives 880 mV. The access did not move, since both splits are past the point where the latch's time stops falling.

Wordline fault gave the model bench no figure
  With the row driver's pull-up drawn 1.8 um long the wordline at ss 1.0 V had not reached half supply 50 ns after the edge, and SAE never fired. The model bench then stopped with an error, which a fault run counts as no catch. The path deck now runs a microsecond past the last edge and takes an edge that never comes at the end of the run, as the pattern bench counts a read that never completes as a slow one. In a single run at ss 1.0 V outside CI the fault then read as a model access of 1,053 ns against the 30 ns limit.

Release run stopped after its first corner
  ``make pattern-all-rows`` stopped after tt, because signoff sim exits 1 when the write-pulse rows, stated at 1.0 V for their own corners, are judged at every corner and at 1.8 V in this run. The loop now goes on through every corner, and the tables say which rows each corner met.

Stress drop judged only while the array idled
  The stress bench took VDD - VDDA from the end of the wait to the first clock edge, and its writes flipped 8 of 16 cells. With inverse words written into two rows and back, so that all 16 cells of a row flip as in March C-, and the drop taken through every access, the worst run read 189.9 mV at ff 1.8 V against the specification's 190 mV. Each full-row write took about 30 mV more off VDDA within 2 ns of the edge, faster than the 2.3 MHz loop can follow, and the rail undershot by 7 mV as it recovered. The reference divider drew 13 uA through the bench's 1 kOhm source, which put 13 mV of the static drop on the bench rather than on the regulator. The header now has 7.2 pF of MIM decap instead of 1.8 pF, which holds a full-row write to about 12 mV, a 40 uA load on VDDA mirrored from the bias, which keeps the pass device's pole clear of the crossover (phase margin 67 to 70 deg) and damps the undershoot to about 2.5 mV, and a reference divider of ten times the resistance, which draws 1.7 uA. The same run reads 146.3 to 161.2 mV.

Loop operating point lost the cells at the ff cold crossing
  At ff 1.6 V 0 C Newton from the bench's fixed guesses failed, gmin stepping dropped the cell nodesets, and every cell settled at its midpoint, so the loop bench gave no figure. The drop is now taken from a 1 us transient of the same circuit that starts at the nodesets (ngspice's ``optran``), which cannot rest at a midpoint of the loop or of a cell. A nominal run takes its loop gain where Newton converges from the nodesets, with gmin stepping off, because that is the balanced point that the sign test needs for a loop with swapped inputs, and loop.py holds it within 0.2 mV of the settled point. Where Newton fails, as at this crossing, optran's transient stands in. With the 40 uA stress load Newton also failed at ss 1.6 V from the old gate nodeset of VDD - 0.7 V, so it is now VDD - 0.8 V. With a first step of 0.5 ns in the transient three of 30 mismatch samples left one cell at its midpoint, because the step was long against the cells' own time constants, so the first step is now 0.1 ns.

Write bench with a faster column than the macro's
  The write-pulse bench drove each bitline through an inverter that never floated and held it for 6 ns after WWLEN fell, while in the control WE falls with WWLEN and the write driver lets go of both bitlines as the wordlines start to fall. Its wordlines also carried the first cut's 12 fF of wire. The bench now drives the column's own write driver and precharge, with WE falling with WWLEN and the precharge returning 6 ns later, and the wordlines carry the extracted 26.4 fF (WL7) and 21.1 fF (WWL7). Its first version clocked the driver's flop 4 ns ahead of WWLEN and raised WE 2 ns ahead. At ss and sf 0 C the flop's output changed after WE rose, so that the bitlines were split the wrong way or not at all as WWLEN rose, and most of those runs gave failures or no figure. The flop now takes D 12 ns ahead and WE rises 5 ns ahead, for the four gates from WE to WWLEN in the control. The slowest flip over 30 samples became 5.7 ns at sf 0 C (5.1 ns before) and 2.9 ns at tt 0 C (2.6 ns before), and every write row was still met.

Least cycle over its row at sf
  The first least-cycle runs, one a corner at 1.0 V 0 C on the control of commit 90477d0, gave 38 ns at ss and 44 ns at sf, against the project's 40 ns row that keeps 20% of margin to the datasheet's 50 ns cycle. At sf a write's WWLEN rises 16.8 ns after the clock edge and falls 32.5 ns after it, so the edge of the read 42 ns after the write's edge is lost and all sixteen bits of that read are wrong. The read after a write also slows as the period shortens, from 16.8 ns at 50 ns to 19.3 ns at 44 ns. The cure was a shorter write cycle in the control. With the control that ends reads at SAE, drops two gates from the WE path and times the write chain's first stage by an nfet stack, the same bench gave 34 ns at sf and 32 ns at ss, and the row is met.

Write cycles lost below 1.0 V at the slow-pfet corners
  At sf and ss 0.95 V 0 C with the 50 ns cycle, write cycles went without a WWLEN pulse of their own and 96 bits read wrong. A 0.18 um pfet is near threshold there: at sf 0 C it carries 3.26 uA/um at 1.0 V, 1.66 at 0.95 V and 0.75 at 0.9 V, against 8.9, 5.4 and 2.9 uA/um at 0.15 um. The write cycle runs through about twenty pfet pull-ups, and in a single run at sf 0.9 V it took 195 ns from the edge to the precharge, so CLEAR was still high at the next three edges. The flops' masters, with 0.42 um pull-ups, also needed about 25 ns of setup. Every pfet that is on in standby, or narrow, is now 0.15 um long (the flops, NAND2 and NAND3), the cycle flop's output pull-up is 4 um at 0.15 um, WE follows ACT by four gates instead of six, a read ends when SAE fires, and the write chain runs in writes only. With the final control the same span is 125 ns, still longer than the 50 ns cycle, so the 0.9 V rows stand in signoff/pending.

Write pulse under 4 ns at ff after the faster cycle end
  With the faster cycle flop the least WWLEN pulse at ff 1.0 V fell from 4.77 to 3.78 ns. The end chain's first stage is now a NAND2 into two MOS loads, so its delay follows the nfet, which is as fast at sf as at ff. The least pulse at ff 1.0 V is 4.45 ns with the final control.

WLEN raced GO in a write at 0.9 V
  Once the cycle flop was faster, PCHB rose at sf 0.9 V while the write flop, still with 0.18 um pull-ups, had not yet lowered GO, and WL and RWL pulsed before WE. The write and address flops now have 0.15 um pfets as well. A set-only cycle flop cell was tried for WRITE first and never cleared, so no read sensed.

Data flops clocked in reads
  The sixteen data flops in the write drivers were clocked every cycle, although only a write uses them. CLOCK now pulses only while WEN is low, which took 1.5 uW off the power at tt 1.2 V.

WLEN drove every row gate
  WLEN and WWLEN each drove sixteen row NAND3s from two 16 um drivers, 3.4 uW at tt 1.2 V with the gates that fed them. They now enter the four low predecode lines, only the selected line moves, and a predriver serves each, which took that part of the control to 1.2 uW and the macro to 34.7 uW. One SAE driver and predriver came off, the SAE buffer is a predriver and IDLE comes from one NOR2, which gives 33.6 uW.

Write cycle still longer than the period at 0.9 V
  In a single pattern run at sf 0.9 V 0 C on the committed control, with the control's nodes saved in a copy of the deck, the first write took 126 ns from the clock edge to the precharge. The edge to WE took 19.6 ns, 8.2 ns of it in the WE driver's rise. WE to WLEN took 16.2 ns, WLEN to the replica wordline 20.2 ns through the replica's buffer and driver, and the replica to CLEAR 23.9 ns, 9.3 ns of it in the end chain's loaded NAND2. CLEAR to the replica's fall took 17.4 ns and the replica's fall to the precharge 29.0 ns, of which 12.2 ns is the rise of IDLE, the NOR2 that drives both PCHB drivers. CLEAR fell 121.8 ns after the edge. The address and data flops take every edge, also those that the cycle flop loses, so the write in progress moved to the next row part way through.

  We tried three changes, each in one pattern run at sf 0.9 V, and none went in.

  - A 0.15 um pull-up in the nine stages whose output is high in standby (the odd inverters of the precharge and end delays, the first WE delay, the WE sense inverter and the SAE predrivers). 112 bits read wrong, and WWLEN fell 91 ns after the edge instead of 95 ns.
  - The same, and a 0.15 um pull-up also in the forward stages, which are off in standby (the second WE delay, the WE, WEON, WLEN and WWLEN drivers, the replica's buffer and driver, the word and write predecode buffers and the end chain's even inverters). WWLEN rose 16.3 ns after the edge instead of 38.0 ns and the span to the precharge fell to 74.5 ns, but 104 bits still read wrong. The standby current at ff 1.8 V 70 C rose to 1.96 uA against the specification's 2 uA.
  - The second change with a second IDLE NOR2 and a 4 um pull-down in the replica's driver. 104 bits still read wrong, and the write's edge 50 ns later was still lost.

  Of the 74.5 ns, the edge to the replica took 23.1 ns, the replica to CLEAR 10.3 ns, CLEAR to the replica's fall 17.2 ns and the replica's fall to the precharge 23.9 ns, with 11.9 ns in the rise of IDLE. CLEAR fell 66.8 ns after the edge, as the end chain recovered stage by stage. Shorter pull-ups have used the standby budget and leave about 20 ns to find, so the next attempt has to take stages out of the cycle's return: CLEAR released without the end chain's recovery, a lighter load on IDLE and a faster fall of the replica wordline.

A mismatched cell splits far less than the pattern runs show at fs
  The least split at SAE over every read of the pattern runs is 285.6 mV at fs 1.0 V 70 C, which the datasheet set against the amplifier's 34.6 mV offset as eight times. Those cells have no mismatch. In a column with 30 mismatched cells and the macro's read timing at that corner the least split was 98.4 mV, and the mean minus three sigma below zero, because the read current of a cell there spreads from 4.5 to 18.8 uA over the samples (8.8 uA without mismatch). SAE is timed from the replica wordline and not from a cell's current, so a weak cell gets no more time. We dropped the claim. A fix, such as a later SAE at the slow-nfet corners or a stronger read stack, is not yet chosen, and the item stands open in signoff/pending.

A wordline that rose before WWL drew read current in every write
  The first cut of the shorter cycle raised WL in a write as soon as the precharge was off, so that the replica and the write's end no longer waited for WE. With the power bench's old sequence at tt 1.2 V the macro drew 34.74 uW against 33.63 uW, 1.45 uW of it in the columns (single run outside CI). Between WL's rise and the cell's flip each cell of the row drew its read current from the bitline that its write driver held high. GO now holds WL in a write until WE, and the replica, which follows WL, with it, so WL rises with WWL and the write's end is still timed from the write wordline.

A CLOCK edge from a predriver cost 6.8 uW
  To save the 16 um driver's charge, CLOCK was driven by a predriver. The power at tt 1.2 V rose to 43.2 uW, 18.4 uW of it in the columns, since the slow CLOCK edge held each data flop's clock inverters half on (single run outside CI, every address bit moving). CLOCK keeps its driver.

SAE from one driver and no MOS load split 152 mV at fs
  SAE driven by one driver straight from the timing gate, with no MOS load, saved about 0.35 uW at tt 1.2 V, but the least split at SAE at fs 1.0 V 70 C fell from 304.5 to 152.1 mV (single pattern runs outside CI), which the weak cells of the open weak_cell_read_fs item cannot afford. SAE keeps two drivers and the MOS load.

The cycle flop stayed between the rails after a setup violation at ss 1.0 V
  In the pin timing bench at ss 1.0 V 0 C, a CEN rise 1.5 to 2.4 ns before the edge reached the clock gate's latch as CLK rose. ENABLE fell while the cycle flop's slave was setting, and ACT stopped at 0.55 V for the next 80 ns. At 1.0 V at ss 0 C a flop's middle state turns both of its inverters nearly off, so it decays only through weak currents. A second run of the same deck with other nodes saved gave a runt of 0.67 V that fell in 3 ns, and the cycle bench's overrun at ss 1.0 V gave one runt ACT of 0.74 V with a WWLEN of 0.71 V and no cell changed. The pin timing script now counts a cycle flop still between the rails at the next edge, with CLEAR low, as a bad capture of that move rather than a failed run. A violated setup can thus still leave the macro in a half-started cycle at the slow corners, which no row yet covers; a flop that resolves faster is the next step.

Write cycles lost below 1.0 V, the third attempt
  This attempt changed the cycle's structure rather than its sizes. WWLEN takes WE itself instead of a delayed copy, and WE follows ACT by two gates instead of four. The enables drop on DONEB, one gate after CLEAR, instead of waiting for the cycle flop's reset. SAE's drivers take the timing gate's output directly instead of through a predriver and two more stages. The write's end is timed by a narrow, 0.35 um long nfet stack into one MOS load instead of six inverters after it. The stages whose output is high in standby now have 0.15 um pull-ups (cells invreturn and predriverreturn), while every line driver, the replica, the row drivers and the predecode buffers keep 0.18 um.

  In a scratch deck of the control, the decoder and the write drivers with the pin timing bench's lumped loads, a write at sf 0.9 V 0 C turned the precharge back on 101.6 ns after its edge, against 127.5 ns with the control before this revision in the same deck, and READY followed at 106.5 ns. Of its 49.4 ns from the edge to WWL, the WE driver took 8.1 ns, the WWLEN predriver 6.4 ns, the predecode buffer 9.5 ns and the row driver 13.5 ns, and the replica's buffer and driver took 19.9 ns from WLEN. The write's end took 18.2 ns from the replica to CLEAR through the nfet-timed stage, and 33.0 ns from CLEAR to the precharge, 13.5 ns of it in the rise of IDLE and the fall of PCHB.

  The pattern bench at 0.9 V with the 50 ns cycle still failed in CI: 136 bits at ss and 184 at sf 0.9 V 0 C (104 and 152 wrong reads, and 32 cells each from writes whose edges were lost), against 144 at each on b694690. The cycle bench's least cycle at 0 C was 32 ns at ss and sf 1.0 V, 55 ns at both at 0.95 V, and 100 ns at ss 0.9 V, where at sf even the longest period, 100 ns, failed. At 1.0 V the least cycle went from 34 ns (sf) and 32 ns (ss) to 32 ns at both, after the clock gate had put it at 36 ns, so the tightened 30 ns row stands open too. At 30 ns the read's edge is lost because a write's READY comes about 29 ns after its edge at sf 1.0 V, through a WWLEN pulse of about 14 ns and about 10 ns from CLEAR to the precharge. A READY taken from IDLE instead of PCHB saved 0.2 ns, and doubled enable predrivers moved WWL 1 ns earlier but not the write's end; neither was kept.

  The line drivers set the rest: at sf 0.9 V the WE driver, the WWLEN predriver, the predecode buffer and the row driver take 37.5 of the 49.4 ns from the edge to WWL, and the replica's buffer and driver 19.9 ns. Their 0.18 um pull-ups carry 0.75 uA/um there. The next step is the kit's low-threshold pfet on those few pull-ups, once the standby row shows what it leaks, rather than more stages out of series.

The power bench's harder traffic took the power over our 34 uW
  The power bench now moves every address bit, flips every cell it writes and turns every output it reads. On the circuits before this revision that alone took the power at tt 1.2 V from 33.63 to 35.38 uW (runs outside CI), and in CI on d9bfbaf the macro drew 36.47 uW. A read swings its bitline nearly to VSS at tt 1.2 V: the cell's read current moves the bitline about 1.2 V a nanosecond, and the wordline falls some nine gates after SAE, so SAE at a smaller split would save little until the wordline falls with it. The sense amplifier's output pull-up went from 8 to 4 um, 0.37 uW less. The row stands open in signoff/pending with this first attempt.

The model read a lost edge as a broken run
  With the slow-wordline fault the replica of the read before row 7's still rose when row 7's edge came, so the clock gate did not take that edge and row 7's wordline never moved. The model bench then stopped with "edges out of order", which signoff does not count as a catch, and CI on d9bfbaf missed the wordline_pullup_model fault. The path deck now saves the cycle flop, and a read whose edge it did not take counts as a read that never completes, as the pattern bench counts one. A single model run at tt 1.0 V with the fault read 1,052 ns against the 30 ns row.
