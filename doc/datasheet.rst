VESTA-RETAIN datasheet
======================

VESTA-RETAIN is a 256-bit SRAM macro, 16 words of 16 bits, for the always-on rail of a PMIC on SKY130. It reads and writes from 1.0 to 1.8 V and 0 to 70 C. The array uses a Schmitt-trigger 10T bitcell, and a regulated PMOS header lowers the array rail by 150 mV in stress mode so that production test can screen weak cells. A March C- self-test runs the macro from two tester pins.

Every figure here names the run that made it and says whether it comes from the model, the schematic or the extracted array. "Extracted" means the drawn array's extraction (capacitance only) with the periphery as schematic, which is how every whole-macro bench runs. The extraction is nominal at every corner. A corner's cap setting selects the kit's device models, not the wiring, so the wire capacitance is the same at every corner. CI means the `signoff run` of `.ci/run` on a clean clone of commit a0f9776.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.0 to 1.8 V, test supply 1.6 to 1.8 V
   * - CLK
     - input
     - rising edge starts a self-timed access
   * - CEN
     - input
     - chip enable, active low, sampled at the rising edge
   * - WEN
     - input
     - write enable, active low, sampled at the rising edge
   * - A[3:0]
     - input
     - word address, sampled at the rising edge
   * - D[15:0]
     - input
     - write data, sampled at the rising edge
   * - Q[15:0]
     - output
     - read data, held until the next read
   * - STRESS
     - input
     - high regulates the array rail to VREF
   * - VREF
     - analog input
     - stress reference from the tester, VDD - 150 mV, about 1.25 MOhm to VSS in stress mode

The self-test (rtl/bist.sv) sits beside the macro and drives CEN, WEN, A, D and STRESS while it runs. Its clock is the macro's CLK.

.. list-table::
   :header-rows: 1

   * - Self-test pin
     - Direction
     - Function
   * - clock
     - input
     - the macro's CLK, up to 50 MHz
   * - reset
     - input
     - asynchronous, active high
   * - start
     - input
     - a rising edge starts the test, through a two-flop synchroniser
   * - stress_mode
     - input
     - high runs the test in stress mode; hold it steady before start rises
   * - done
     - output
     - high from the end of the test until the next start
   * - pass, fail
     - output
     - valid while done is high
   * - fail_address[3:0]
     - output
     - first failing word
   * - fail_background[2:0]
     - output
     - background of the first failure, 0 to 4 for 0000, 5555, 3333, 0F0F and 00FF
   * - macro_cen, macro_wen, macro_address[3:0], macro_data[15:0], macro_stress
     - output
     - to CEN, WEN, A, D and STRESS
   * - macro_q[15:0]
     - input
     - from Q

Function
--------

.. list-table::
   :header-rows: 1

   * - CEN
     - WEN
     - At the rising edge of CLK
   * - 1
     - x
     - nothing; Q holds
   * - 0
     - 0
     - writes D to word A; Q holds
   * - 0
     - 1
     - reads word A to Q within the access time

An edge that comes while a cycle still runs, or before the precharge is back on, is not taken at all: no flop moves, no word is written and Q holds. A latch open while CLK is low decides this, so a cycle that ends just as CLK rises may start the next one late, and at the slow corners a CEN that violates its setup can leave the cycle flop between the rails for a cycle (doc/failures.rst). An unknown CEN or WEN at the edge may write the addressed word, and the model makes that word X (every word, where the address is unknown too). A read or a write always covers a whole row of 16 cells, so no cell is ever half-selected. Standby is CLK low, CEN high and STRESS low. The array rail then follows VDD through the header's pass device, and the data holds with VDD down to 0.8 V (retention row below).

Timing
------

Access time runs from the rising edge of CLK at half supply to the last output crossing half supply. Every bench clocks the macro with 0.5 ns edges through 1 kOhm, loads each Q with 10 fF, and judges a read 0.5 ns before the next edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, 1.0 V, extracted
     - Access, 1.8 V, extracted
     - Access, 1.0 V, model
     - Least WWLEN pulse, 1.0 V, extracted
   * - tt 25 C
     - 8.89 ns
     - 1.16 ns
     - 7.67 ns
     - 7.66 ns
   * - ss 0 C
     - 17.52 ns
     - 1.33 ns
     - 15.08 ns
     - 14.35 ns
   * - ff 70 C
     - 5.28 ns
     - 1.02 ns
     - 4.62 ns
     - 4.70 ns
   * - sf 0 C
     - 19.30 ns
     - 1.13 ns
     - 16.47 ns
     - 13.59 ns
   * - fs 70 C
     - 7.34 ns
     - 1.23 ns
     - 6.36 ns
     - 7.09 ns

The extracted figures come from the pattern runs in CI, which write and read rows 0, 5, 10 and 15 and their next rows at each corner and supply. The model figures come from the model bench in CI. The model is fast by 12 to 15% at 1.0 V, most at sf. Its control-path block drives the array's loads lumped, and its sense block has a bench's sharp SAE edge, while the macro's SAE now comes straight from its timing gate with a slower edge. At tt 1.2 V 25 C, the one point that the specification compares, the model bench read the macro at 3.473 ns and the model gave 3.148 ns, 9.4% fast against the 15% allowed.

Cycle time. The datasheet offers a 50 ns cycle (20 MHz) at every corner from 1.0 V up, at which the pattern and model benches run. The power bench runs at 10 MHz, and the self-test accesses the macro once every five clocks, 10 MHz with a 20 ns clock. The cycle bench writes a word and reads it back at each of a falling list of periods, 50, 36, 32, 30, 28, 26 and 24 ns at 1.0 V, 70, 55, 50, 45, 38, 36 and 34 ns at 0.95 V, and 100, 80, 65, 55, 48, 46 and 44 ns at 0.9 V. The least cycle is the shortest period down to which every write had its own WWLEN pulse and every read was right. The figures are from the cycle runs in CI (extracted array).

.. list-table::
   :header-rows: 1

   * - Supply, 0 C
     - Least cycle, ss
     - Least cycle, sf
     - Project row
   * - 1.0 V
     - 32 ns
     - 32 ns
     - 30 ns
   * - 0.95 V
     - 55 ns
     - 55 ns
     - 40 ns
   * - 0.9 V
     - 100 ns
     - over 100 ns
     - 50 ns

.. image:: least_cycle.png
   :width: 480

None of the three rows is met yet (signoff/pending), and the 50 ns cycle holds at 1.0 V and above only. At 1.0 V the 30 ns read loses its edge, because a write's cycle ends about 29 ns after its edge at sf. Below 1.0 V the 0.18 um pull-ups of the line drivers, the predecode buffers, the row drivers and the replica set the cycle (doc/failures.rst).

An edge that comes while a cycle runs is not taken. The cycle bench ends each run with an overrun segment under the least cycle, 12 ns at 1.0 V, 25 ns at 0.95 V and 30 ns at 0.9 V, that writes all sixteen rows, each with the inverse of what it holds, and reads each. In CI 16 to 24 of the segment's 32 edges were lost at each point, and every cell at the end held the preload with the writes whose edges were taken, at ss and sf at all three supplies. With the flops as they were before the clock gate, the same segment at sf 1.0 V changed 160 cells (run outside CI).

Setup and hold. CEN, WEN, A and D must be steady from their setup before the rising edge of CLK to their hold after it, both taken at half supply at the pins. The pin timing bench holds the control, the row decoder with its replica and the sixteen write drivers, with the array's loads lumped from the model bench's charges on the extracted array, and sweeps each input's move across the edge in steps of 50 ps near each boundary. A move counts as taken where the flop holds the right value and its output turns within 10% of its own delay. The measured figures come from the pin timing runs in CI (schematic periphery). Each stated value is the worst of its points with 20% or at least 0.1 ns on top, rounded up to 0.1 ns. A negative figure means that the input may move that long after the edge (setup) or before it (hold).

.. list-table::
   :header-rows: 1

   * - ns
     - ss 1.0 V 0 C
     - sf 1.0 V 0 C
     - ss 1.6 V 0 C
     - ff 1.8 V 70 C
     - Stated, 1.0 to 1.8 V
     - Stated, test supply
   * - CEN setup
     - 4.079
     - 4.378
     - 0.538
     - 0.338
     - 4.9
     - 0.6
   * - CEN hold
     - -1.978
     - -2.029
     - -0.234
     - -0.138
     - 0.1
     - 0.1
   * - WEN setup
     - 3.930
     - 5.029
     - 0.489
     - 0.300
     - 5.8
     - 0.6
   * - WEN hold
     - -0.630
     - -0.280
     - -0.139
     - -0.097
     - 3.4
     - 0.3
   * - A setup
     - 1.829
     - 1.881
     - 0.341
     - 0.094
     - 2.1
     - 0.4
   * - A hold
     - -0.130
     - -0.130
     - -0.039
     - 0.004
     - 0.2
     - 0.2
   * - D setup
     - -1.221
     - -1.219
     - -0.112
     - -0.054
     - 0.1
     - 0.1
   * - D hold
     - 2.371
     - 1.570
     - 0.162
     - 0.155
     - 2.8
     - 0.3

The slow-pfet corners set the values at 1.0 V, where the input flops settle slowly. The flops now take an edge only where the clock gate's latch, open while CLK is low, held READY and CEN, so CEN and WEN are set up to that latch, and their holds are negative at every point. D is taken by CLOCK, which lags CLK through the latch's NAND3 and a driver, so D may move up to 1.2 ns after CLK at 1.0 V but must hold 2.4 ns. The supplies between 1.0 and 1.6 V were not measured. The stated set for the whole range is the worst of both ends, which covers them where each figure moves monotonically with the supply, and we have not checked that. Project rows hold the set for the whole range at ss and sf 1.0 V and the test supply's set at ss 1.6 V and ff 1.8 V, all met in CI. ``make pin-window`` ran before the clock gate and has not been run again. The self-test's flow constrains the macro's inputs with the test supply's set, 0.6 ns of setup and 0.3 ns of hold.

Tester procedure
----------------

Stress mode screens weak cells at a rail 150 mV under the test supply.

#. Power VDD at the test supply, 1.6 to 1.8 V, and drive VREF at VDD - 150 mV from a source of 10 kOhm or less (see VREF below).
#. Hold reset high, set stress_mode (high for stress, low for normal), then release reset.
#. Raise start. A few clocks later the self-test raises STRESS (in stress mode) and waits 256 clocks, 5.1 us at a 20 ns clock, for the array rail to settle. The macro samples the first access at the 258th rising edge after the one that raised STRESS. The stress runs in CI put the drop within 10 mV of its settled value 0.49 to 0.89 us after STRESS rises, at every corner at 1.6 and 1.8 V.
#. The test writes and reads March C- over five word backgrounds and their inverses: 800 accesses, one every five clocks, 4,000 clocks in all. A read that returns X counts as a failure.
#. done rises at the end and STRESS falls with it. Read pass or fail, and on a failure fail_address and fail_background, which hold the first failing read.

VREF feeds a divider of res_high_po that matches the divider on the array rail, and draws nothing out of stress mode. In stress mode its input resistance is 1.25 MOhm at tt 1.8 V, 1.12 MOhm at ff 1.8 V 70 C and 1.37 MOhm at ss 1.6 V 0 C (single operating points of the stress_loop bench). Each kOhm of the tester's source resistance therefore lowers the array rail by a further 1.3 to 1.5 mV. The benches drive VREF through 1 kOhm, which takes 1.3 mV of the drop in their figures. A 10 kOhm source would add at most 15 mV more, which we worked out from the input resistance and did not simulate.

Stress mode is specified at the test supply only. At 1.0 V the header's OTA has too little headroom at some corners: the model bench's header run at sf 1.0 V gave a drop of 10.9 mV, so the rail stays near VDD there.

The background index tells the kind of fault apart. A failure first seen with background 1 (5555) or later, and not with 0000, points at two bits of one word that interact, such as a short between neighbouring columns. Each of the backgrounds 5555, 3333, 0F0F and 00FF is the first to find a short between bit 0 and bit 1, 2, 4 or 8 in that order, which the self-test bench checks.

Figures of the specification
----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Source
   * - Bit errors, checkerboard and inverse, all 16 rows, tt 1.2 V
     - 0
     - 0
     - extracted, CI
   * - Bit errors, pattern at every corner at 1.0 and 1.8 V, rows 0, 5, 10, 15 and their next rows read, and every cell checked at the end
     - 0
     - 0 in all ten runs
     - extracted, CI
   * - Bit errors, all 16 rows at every corner at 1.0 and 1.8 V
     - 0
     - 0 in all ten runs
     - extracted, ``make pattern-all-rows`` on the circuits of a0f9776, once outside CI (README, Release run)
   * - Read access time, ss 1.0 V 0 C
     - at most 30 ns
     - 17.52 ns
     - extracted, CI
   * - Read access time, every corner at 1.0 V
     - at most 30 ns
     - 19.30 ns at sf
     - extracted, CI
   * - Least bitline split at SAE
     - at least 40 mV
     - 322.0 mV at fs 1.0 V 70 C
     - extracted, CI
   * - Read SVNM, mean minus 3 sigma, 1.0 V, worst corner
     - at least 60 mV
     - 439.9 mV at sf 70 C
     - schematic, CI, 30 samples
   * - Write margin, mean minus 3 sigma, 1.0 V, worst corner
     - at least 100 mV
     - 172.9 mV at fs 0 C
     - schematic, CI, 30 samples
   * - Read SINM, mean minus 3 sigma, 1.0 V
     - measured
     - -2.19 uA at tt 0 C
     - schematic, CI, 30 samples
   * - Array rail below VDD in stress mode, every corner at 1.6 and 1.8 V, through every access
     - 110 to 190 mV, and our aim of 125 to 175 mV
     - 146.0 to 161.5 mV
     - extracted, CI
   * - Stress settling, drop within 10 mV of its settled value after STRESS rises
     - at most 5.12 us
     - 0.50 to 0.91 us
     - extracted, CI
   * - Stored data through stress entry, hold and exit
     - 0 errors
     - 0 at every corner at 1.6 and 1.8 V
     - extracted, CI
   * - Stress regulator phase margin
     - at least 45 deg
     - 67.4 deg at sf 1.8 V
     - schematic header, extracted array as load, CI
   * - Stress drop under mismatch, 3 sigma band
     - 110 to 190 mV, and our aim of 125 to 175 mV
     - 136.2 to 161.2 mV at tt 1.8 V
     - schematic header, extracted array as load, CI, 30 samples
   * - Macro standby current, 1.8 V ff 70 C
     - at most 2 uA, and our 1 uA
     - 0.983 to 0.986 uA
     - extracted, CI
   * - Standby current of the drawn array alone, 1.8 V ff 70 C
     - at most 2 uA
     - 0.0165 uA
     - extracted, CI (signoff/array.toml)
   * - Power, alternating reads and writes at 10 MHz, tt 1.2 V
     - at most 40 uW, and our 34 uW
     - 36.47 uW, over our 34 uW (open)
     - extracted, CI
   * - Least cycle, ss and sf 0 C, at 1.0, 0.95 and 0.9 V
     - at most 30, 40 and 50 ns
     - 32, 55 and 100 ns at ss, 32, 55 and over 100 ns at sf (open)
     - extracted, CI
   * - Read access at 0.95 V with the 50 ns cycle, ss and sf 0 C
     - at most 30 ns
     - 49.5 ns, the reads at 50 ns lost an edge (open)
     - extracted, CI
   * - Cells changed outside the accepted writes, edges under the least cycle, ss and sf 0 C at 1.0, 0.95 and 0.9 V
     - 0
     - 0 at all six points
     - extracted, CI
   * - Bit errors with the 50 ns cycle at 0.9 V, ss and sf 0 C
     - 0
     - 136 at ss and 184 at sf, reads and cells together (open)
     - extracted, CI
   * - Model access against the extracted macro, tt 1.2 V
     - at most 15%
     - 9.36%, model 3.148 ns, macro 3.473 ns
     - model and extracted, CI
   * - Model split at SAE against the extracted macro, tt 1.2 V and fs 1.0 V 70 C
     - at most 15%
     - 0.004% at tt (684.5 against 684.5 mV), 0.21% at fs (333.8 against 334.5 mV)
     - model and extracted, CI
   * - Model read access, every corner at 1.0 V
     - at most 30 ns
     - 16.47 ns at sf
     - model, CI
   * - Self-test bench failures, normal and stress mode, twenty faults and none
     - 0
     - 0 of 609 checks
     - logic in Icarus, CI
   * - Unknown self-test outputs after reset
     - 0
     - 0
     - logic in Icarus, CI
   * - Self-test route violations, sky130_fd_sc_hd
     - 0
     - 0
     - OpenROAD flow, CI
   * - Self-test worst setup slack, ss_n40C_1v60 and ff_n40C_1v95, 5% derate, 20 ns clock
     - at least 0 ns
     - 13.29 ns at ss_n40C_1v60
     - OpenROAD flow and OpenSTA, CI
   * - Self-test worst hold slack, same corners
     - at least 0 ns
     - 0.208 ns at ff_n40C_1v95
     - OpenROAD flow and OpenSTA, CI
   * - Self-test nets with antenna violations after repair
     - 0
     - 0
     - OpenROAD flow, CI
   * - Setup and hold of CEN, WEN, A and D against the stated sets (Timing)
     - the stated sets
     - met at ss and sf 1.0 V, ss 1.6 V and ff 1.8 V
     - schematic periphery with the extracted array's loads lumped, CI
   * - Sense amplifier offset, mean plus 3 sigma, 1.0 V, untrimmed
     - at most 40 mV
     - 34.6 mV at sf 70 C
     - schematic, CI, 30 samples
   * - Cells not written by a 10 ns WWLEN pulse, ss and sf, 1.0 V
     - 0
     - 0
     - schematic, CI, 30 samples
   * - Cells not written by a 4 ns WWLEN pulse, tt, ff and fs, 1.0 V
     - 0
     - 0
     - schematic, CI, 30 samples
   * - Least WWLEN pulse in the pattern runs, ss and sf, 1.0 V
     - at least 10 ns
     - 13.59 ns at sf
     - extracted, CI
   * - Least WWLEN pulse in the pattern runs, tt, ff and fs, 1.0 V
     - at least 4 ns
     - 4.70 ns at ff
     - extracted, CI
   * - Read SVNM, mean minus 3 sigma, 0.9 V (stretch)
     - at least 30 mV
     - 380.4 mV at sf
     - schematic, CI, 30 samples
   * - Retention with the array rail at 0.8 V, tt (stretch)
     - 0 errors
     - 0
     - extracted, CI

Sense-amplifier offset is untrimmed. Its mean plus three sigma is 34.6 mV under mismatch over all five corners at 0 and 70 C. The least bitline split at SAE in the pattern runs is 322.0 mV at fs 1.0 V 70 C, about nine times the offset, but those cells carry no mismatch and the bitline coupling is grounded. Two runs outside CI at that corner, on the control before this revision, when the least split in CI was 285.6 mV, show less:

- A word of all zeros and one of all ones, read on the coupled extraction, put each floating bitline beside a falling one and split 283.4 mV at least, against 298.0 mV on the grounded extraction (``make read-split-coupled``, extracted).
- A single column with mismatched cells and the macro's read timing split 98.4 mV at least over 30 samples, under three times the offset, and its mean minus three sigma was below zero (``make read-split-weak-cell``, schematic cells on the extracted bitline wire). The column reads about 7% below the macro without mismatch.

The read of a three-sigma weak cell at fs 1.0 V 70 C is therefore not shown, and this stands as an open item in signoff/pending.

Power
-----

The power bench alternates writes and reads at 10 MHz at tt 1.2 V and drives each block from its own supply source, so each block's power comes from the current of its own branch. Its accesses pair rows 0 and 15, 5 and 10, 6 and 9, and 3 and 12, so every address bit moves, each written word is the inverse of the last, so each write flips every cell of its row, and each read turns every output. The product netlist has one VDD, and the bench's twin of it differs only in those ports (tests/test_top.py). The figures are from the power run in CI.

.. list-table::
   :header-rows: 1

   * - Block
     - Power
     - Share
   * - Control, its flops, clock gate and timing chains
     - 12.03 uW
     - 33%
   * - Columns, 16 write drivers and 16 sense amplifiers
     - 11.23 uW
     - 31%
   * - Precharge, with the bitlines' recharge
     - 8.02 uW
     - 22%
   * - Row decoder and row drivers
     - 4.77 uW
     - 13%
   * - Header, with the array rail it feeds
     - 0.42 uW
     - 1%
   * - Total
     - 36.47 uW
     - 

The specification's 40 uW holds, and our own 34 uW does not (open in signoff/pending). With rows 0 to 3 alone and no such turning the same circuits would have read less: on the circuits before this revision the bench's old sequence gave 33.63 uW and the present one 35.38 uW (runs outside CI). A read swings its bitline nearly to VSS at tt 1.2 V, since the cell's read current moves the bitline about 1.2 V a nanosecond and the wordline falls some nine gates after SAE, so a read's bitline energy is about a write's. The control draws about 1 uW more than before this revision on this bench, and runs outside CI put most of it in the clock gate and the input flops' enables, since the new timing chains alone drew what the old ones did. The standby current at ff 1.8 V 70 C is 0.98 to 0.99 uA in CI, under our own 1 uA row, up from 0.80 uA with the clock gate's two latches.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - Array with edge dummies, replica row, precharge row and VDDA straps
     - 80.96 um x 63.26 um, 5,121.5 um2
     - drawn (layout/array.tcl), signoff/array.toml
   * - Periphery: header, control, row decoder, 16 write drivers, 16 sense amplifiers
     - about 16,900 um2
     - estimated by scripts/area.py
   * - Header's MIM capacitors, over the devices
     - 4,141 um2
     - estimated by scripts/area.py

The periphery is not drawn. scripts/area.py sums each transistor's box, its fingers side by side with a contact strip between them, and multiplies it by 2.5 for wells, taps and wiring. It adds the poly resistors with their heads, and counts the MIM capacitors apart, since they sit in metal above the devices. The estimate of the whole macro is about 22,000 um2, three quarters of it periphery. The header's 7.2 pF of decap and 0.8 pF of Miller capacitance fit over its own devices.

Main curves
-----------

.. figure:: ncurve.png

   Read N-curves of the bitcell at tt, ss and ff, 1.0 V, margins bench, schematic, no mismatch (`make curves`).

.. figure:: write_sweep.png

   Storage nodes against the wordline in a write, tt 1.0 V 25 C, margins bench, schematic.

.. figure:: read_write_ss.png

   A write of row 5 and its read at ss 1.0 V 0 C, pattern bench, extracted array.

.. figure:: stress_rail.png

   The array rail through stress entry, accesses and exit at tt 1.8 V 25 C, stress bench, extracted array.

.. figure:: array.png

   The drawn array (layout/array.tcl).

doc/plot_curves.py draws the first four from the runs of `make curves`, and doc/plot_layout.py the last from the GDS (`make pictures`).

Model
-----

model/vesta_retain.sv has the macro's pins, with VDD and VREF as real inputs. Its read access is the sum of block figures that scripts/model.py measures at the corner in use:

* clock to wordline, wordline to replica wordline and replica wordline to SAE, from the control and decoder driving the array's loads;
* the loads of the bitline (stepped from VDD to VDD / 2, its read swing), wordlines, replica wordline, PCHB and array rail, from charge steps on the extracted array, and the read current of the extracted cell of row 7 and column 7;
* the time after the wordline's half-supply point from which a cell driven by that wordline has taken its full current's charge, and the charge that the cell's other half takes from BLB by SAE;
* the schematic cell's read current with the bitline at VDD and at VDD / 2, and with the array rail lowered by 150 mV, scaled to the extracted cell's;
* the sense amplifier's SAE-to-Q time at splits of 40, 80, 160 and 320 mV, VDD / 2 and VDD, between which the model interpolates in the logarithm of the split;
* the header's regulation error and settling time in stress mode.

The model discharges BL with the cell's current from the current's start to SAE, the current falling as the bitline falls, and lowers BLB by the other half's charge. A split under the 40 mV offset limit reads X. STRESS moves the array rail towards VREF with the measured settling, which lowers the read current and with it the split. Out of stress mode the rail is VDD. The model keeps the rail's least value since its last check and checks it at every clock edge and at every STRESS, VREF or VDD event, so data that saw less than 0.8 V of rail becomes X, since retention was shown only down to 0.8 V. A write with CEN or WEN unknown makes the addressed word X, or every word where the address is unknown too. The model bench checks both cases (a rail held at 0.5 V in stress mode and a write with CEN unknown) at every corner in CI.

The block figures and the model's results from the model bench in CI, one run for each column:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.2 V
     - tt 1.0 V
     - ss 1.0 V
     - ff 1.0 V
     - sf 1.0 V
     - fs 1.0 V
   * - Clock to wordline (ns)
     - 1.56
     - 4.00
     - 8.57
     - 2.21
     - 9.97
     - 2.84
   * - Wordline to replica wordline (ns)
     - -0.063
     - -0.203
     - -0.485
     - -0.097
     - -0.613
     - -0.093
   * - Replica wordline to SAE (ns)
     - 0.854
     - 2.29
     - 4.91
     - 1.28
     - 5.68
     - 1.75
   * - Cell current starts after the wordline's half-supply point (ns)
     - 0.122
     - 0.440
     - 1.28
     - 0.167
     - 1.52
     - 0.220
   * - Read current, schematic cell, bitline at VDD (uA)
     - 44.9
     - 17.1
     - 9.22
     - 27.3
     - 30.0
     - 8.81
   * - Read current, extracted cell, bitline at VDD (uA)
     - 42.1
     - 16.4
     - 8.93
     - 26.0
     - 28.7
     - 8.55
   * - Read current, bitline at VDD / 2 (uA)
     - 36.7
     - 13.9
     - 7.27
     - 21.8
     - 25.0
     - 7.03
   * - Read current, rail 150 mV low (uA)
     - 34.8
     - 8.59
     - 4.23
     - 15.1
     - 17.0
     - 4.31
   * - Charge the other half takes from BLB (fC)
     - 0.446
     - 0.311
     - 0.290
     - 0.275
     - 0.323
     - 0.293
   * - Bitline load, VDD to VDD / 2 (fF)
     - 34.5
     - 35.3
     - 36.5
     - 34.0
     - 33.4
     - 37.4
   * - Wordline load (fF)
     - 38.1
     - 38.0
     - 37.8
     - 38.2
     - 38.0
     - 38.0
   * - Array rail load (fF)
     - 1806
     - 1762
     - 1680
     - 1767
     - 1397
     - 1794
   * - SAE to Q, 40 mV split (ns)
     - 1.007
     - 2.12
     - 3.21
     - 1.55
     - 3.03
     - 2.01
   * - SAE to Q, 80 mV split (ns)
     - 0.871
     - 1.81
     - 2.86
     - 1.31
     - 2.71
     - 1.74
   * - SAE to Q, 160 mV split (ns)
     - 0.801
     - 1.73
     - 2.80
     - 1.20
     - 2.61
     - 1.66
   * - SAE to Q, 320 mV split (ns)
     - 0.786
     - 1.69
     - 2.74
     - 1.18
     - 2.61
     - 1.61
   * - SAE to Q, VDD / 2 split (ns)
     - 0.766
     - 1.67
     - 2.71
     - 1.16
     - 2.57
     - 1.59
   * - SAE to Q, VDD split (ns)
     - 0.760
     - 1.66
     - 2.70
     - 1.15
     - 2.57
     - 1.58
   * - Stress drop, header block (mV)
     - 148
     - 145
     - 142
     - 146
     - 10.9
     - 145
   * - Stress settling to 10% (ns)
     - 891
     - 1524
     - 2398
     - 1149
     - 662
     - 1691
   * - Model split at SAE (mV)
     - 722
     - 650
     - 641
     - 656
     - 984
     - 302
   * - Model split at SAE, stress mode (mV)
     - 618
     - 383
     - 354
     - 424
     - 983
     - 159
   * - Model access (ns)
     - 3.12
     - 7.75
     - 15.7
     - 4.56
     - 17.6
     - 6.10

At tt 1.2 V the same command read the extracted macro in CI: access 3.473 ns and split 684.5 mV at SAE on column 7, against the model's 3.148 ns and 684.5 mV, an access error of 9.36% and a split error of 0.004%. At fs 1.0 V 70 C, where the split is least, the macro read 7.225 ns and 334.5 mV against the model's 6.359 ns and 333.8 mV, errors of 12% and 0.21%. The access error grew from 2.53% when SAE's drivers began to take the timing gate's slow edge directly, which the model's sense block, timed with a bench's sharp SAE edge, does not see. A sense block timed with the macro's own SAE edge would close most of it. The project row model_split_agreement holds the split error at 15% or less at both points. Above about 160 mV the latch's time hardly falls, so the access barely sees the split, and the split row is what holds the model's bitline half to the transistors. The model holds one cell without mismatch and one column, so its X for a small split is a coarse screen, not a yield figure (a weak cell's split is under Figures of the specification). In stress mode at 1.0 V the lower rail takes the model's split down to 159 mV at fs, still about four times the offset limit. The replica path has the same gates as a row but no decode to wait for, so the replica wordline rises 0.06 to 0.6 ns before the addressed one, and SAE is timed from it. At sf 1.0 V the header block does not regulate (above), so the model keeps the rail at VDD there.
