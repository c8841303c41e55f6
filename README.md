# VESTA-RETAIN

VESTA-RETAIN is a 256-bit SRAM macro for SKY130, organised as 16 words of 16 bits, that keeps a PMIC's trim, sequencing and fault-log words on the always-on rail. It reads and writes from 1.0 to 1.8 V and 0 to 70 C. The array uses a Schmitt-trigger 10T bitcell with separate read and write wordlines, and a regulated PMOS header lowers the array rail by 150 mV in stress mode so that production test can screen weak cells at the 1.6 to 1.8 V test supply. The datasheet, doc/datasheet.rst, gives the pins, the timing at each corner, the tester procedure, every figure with its source and run, the area and the main curves.

## Block diagram

```
                 VDD         STRESS  VREF
                  |             |     |
             +----+-------------+-----+----+
             | header: PMOS pass, 5T OTA,  |
             | dividers, Miller cap        |
             +-------------+---------------+
                           | VDDA (array rail)
 A[3:0]  +--------+  WL[15:0], WWL[15:0]  +--------------------------+
 ------->| rowdec |======================>| array: 16 x 16 ST-10T    |
         +--------+        RWL            | edge dummies, precharge  |
             ^ WLEN, WWLEN                +------------+-------------+
             |                                         | BL[15:0], BLB[15:0]
 CLK  +------+--+   PCHB, WE, SAE, CLOCK   +-----------+----------+
 ---->|  ctrl   |------------------------->| wdrv x16  |  sa x16  |---> Q[15:0]
 CEN  | gate,   |                          +-----------+----------+
 WEN  | flops   |                               ^ D[15:0]
      +---------+
```

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit a0f9776, which ended with SIGNOFF PASS for signoff/array.toml and SIGNOFF OPEN for signoff/vesta_retain.toml. The rows that failed there are our own rows of the supply's low end and of power, which stand in signoff/pending (Open items, below). The commits after a0f9776 change only documents. The whole-macro figures are from the extracted array with the schematic periphery. signoff's own table calls them "met on the schematic", because the periphery is still schematic. The bitcell, sense amplifier and loop figures are from schematics, the loop's with the extracted array as its load. Worst is the worst value over the corners and mismatch samples that the row names.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Checkerboard and inverse, bit errors, typical | 0 | 0 | tt 1.2 V, all 16 rows | extracted |
| Pattern bit errors, every corner at 1.0 and 1.8 V | 0 | 0 | rows 0, 5, 10, 15 and their next rows read, every cell checked at the end | extracted |
| Read access time, 1.0 V slow 0 C | at most 30 ns | 17.52 ns | ss 1.0 V | extracted |
| Read access time, every corner at 1.0 V | at most 30 ns | 19.30 ns | sf 1.0 V 0 C | extracted |
| Least bitline split at SAE | at least 40 mV | 322.0 mV | fs 1.0 V 70 C | extracted |
| Read SVNM, mean minus 3 sigma, 1.0 V | at least 60 mV | 439.9 mV | sf 70 C, 30 samples | schematic |
| Write margin, mean minus 3 sigma, 1.0 V | at least 100 mV | 172.9 mV | fs 0 C, 30 samples | schematic |
| Array rail drop in stress mode, through every access | 110 to 190 mV | 146.0 to 161.5 mV | every corner at 1.6 and 1.8 V | extracted |
| The same, against our aim | 125 to 175 mV | 146.0 to 161.5 mV | every corner at 1.6 and 1.8 V | extracted |
| Stored data through stress entry, hold and exit | 0 errors | 0 | every corner at 1.6 and 1.8 V | extracted |
| Stress settling, drop within 10 mV of its settled value | at most 5.12 us | 0.907 us | fs 1.6 V | extracted |
| Stress regulator phase margin | at least 45 deg | 67.4 deg | sf 1.8 V | schematic, extracted array as load |
| Stress drop under mismatch, array as load | 110 to 190 mV | 136.2 to 161.2 mV | tt 1.8 V, 30 samples | schematic, extracted array as load |
| The same, against our aim | 125 to 175 mV | 136.2 to 161.2 mV | tt 1.8 V, 30 samples | schematic, extracted array as load |
| Standby current, 1.8 V fast 70 C | at most 2 uA | 0.986 uA | ff, VREF at 0 V and at VDD - 150 mV | extracted |
| The same, against our half of the limit | at most 1 uA | 0.986 uA | ff 1.8 V 70 C | extracted |
| Standby current of the drawn array alone | at most 2 uA | 0.0165 uA | ff 1.8 V 70 C | extracted |
| Power, alternating reads and writes at 10 MHz | at most 40 uW | 36.47 uW | tt 1.2 V, every address bit moving, every written cell flipping | extracted |
| The same, against our 15% margin | at most 34 uW | 36.47 uW, open | tt 1.2 V | extracted |
| Least cycle, slow-pfet corners, 1.0 V | at most 30 ns | 32 ns, open | ss and sf 1.0 V 0 C | extracted |
| Least cycle, 0.95 V | at most 40 ns | 55 ns, open | ss and sf 0 C | extracted |
| Least cycle, 0.9 V | at most 50 ns | over 100 ns, open | sf 0 C (ss 100 ns) | extracted |
| Read access at 0.95 V, 50 ns cycle | at most 30 ns | 49.5 ns, open | ss and sf 0 C, the reads at 50 ns lost an edge | extracted |
| Cells changed outside the accepted writes, edges under the least cycle | 0 | 0 | ss and sf 0 C at 1.0, 0.95 and 0.9 V | extracted |
| Pattern bit errors with the 50 ns cycle at 0.9 V | 0 | 184, open | sf 0.9 V 0 C (ss 136), reads and cells together | extracted |
| Model access against the transistors | at most 15% | 9.36% | tt 1.2 V, model 3.148 ns, macro 3.473 ns | model and extracted |
| Model split at SAE against the transistors | at most 15% | 0.21% | fs 1.0 V 70 C, model 333.8 mV, macro 334.5 mV (tt 1.2 V 0.004%) | model and extracted |
| Model access, every corner at 1.0 V | at most 30 ns | 16.5 ns | sf 1.0 V | model |
| Self-test bench failures, normal and stress mode | 0 | 0 of 609 checks | twenty faulty memories and a clean one | logic, Icarus |
| Unknown self-test outputs after reset | 0 | 0 | | logic, Icarus |
| Self-test route violations | 0 | 0 | sky130_fd_sc_hd | OpenROAD flow |
| Self-test setup slack, 20 ns clock, 5% derate | at least 0 ns | 13.29 ns | ss_n40C_1v60 | OpenROAD flow |
| Self-test hold slack, 5% derate | at least 0 ns | 0.208 ns | ff_n40C_1v95 | OpenROAD flow |
| Self-test nets with antenna violations after repair | 0 | 0 | sky130_fd_sc_hd | OpenROAD flow |
| Setup and hold of CEN, WEN, A and D, 1.0 V | the stated set for 1.0 to 1.8 V | met, least margin 0.22 ns (A setup at sf, 1.881 against 2.1 ns) | ss and sf 1.0 V 0 C | schematic, array loads lumped |
| The same at the test supply | the stated set for the self-test | met, least margin 0.06 ns (A setup at ss 1.6 V, 0.341 against 0.4 ns) | ss 1.6 V 0 C, ff 1.8 V 70 C | schematic, array loads lumped |
| Read SVNM, mean minus 3 sigma, 0.9 V (stretch) | at least 30 mV | 380.4 mV | sf, 30 samples | schematic |
| Retention with the rail at 0.8 V (stretch) | 0 errors | 0 | tt | extracted |
| Read SINM, mean minus 3 sigma, 1.0 V | measured | -2.19 uA | tt 0 C, 30 samples | schematic |
| Sense amplifier offset, mean plus 3 sigma, 1.0 V | at most 40 mV | 34.6 mV | sf 70 C, 30 samples | schematic |
| Cells not written by a 10 ns WWLEN pulse, ss and sf | 0 | 0 | 1.0 V, 0 and 70 C, 30 samples each | schematic |
| Cells not written by a 4 ns WWLEN pulse, tt, ff and fs | 0 | 0 | 1.0 V, 0 and 70 C, 30 samples each | schematic |
| Least WWLEN pulse in the pattern runs, ss and sf | at least 10 ns | 13.59 ns | sf 1.0 V | extracted |
| Least WWLEN pulse in the pattern runs, tt, ff and fs | at least 4 ns | 4.70 ns | ff 1.0 V | extracted |

signoff/array.toml had no DRC error in the kit's KLayout deck or Magic's full rules and an LVS match of 3,288 devices and 69 ports. The rows marked "our aim", "our 15% margin", "our half", the least cycle, the overrun and the 0.9 and 0.95 V rows are the project's own rows, which hold margin inside the specification's limits.

The stress drop is taken from the end of the self-test's wait through every access to STRESS falling. In that interval the bench writes inverse words into two rows and back, so that every cell of a row flips as in March C-, and reads them. VREF is driven through 1 kOhm in the stress and the loop bench alike. Its input resistance is about 1.25 MOhm, so the source takes 1.3 mV of the drop, and the rest is the regulator's (datasheet, Tester procedure).

The power bench drives each block from its own supply source and prints each block's power beside the total.

| Block at tt 1.2 V, 10 MHz | Power |
|---|---|
| Control | 12.03 uW |
| Row decoder and row drivers | 4.77 uW |
| Columns, 16 write drivers and 16 sense amplifiers | 11.23 uW |
| Precharge, with the bitlines' recharge | 8.02 uW |
| Header, with the array rail it feeds | 0.42 uW |
| Total | 36.47 uW |

Every planted fault was caught in the same run.

| Fault | Caught by | Figure |
|---|---|---|
| Row driver's pull-up drawn 1.8 um long | access_time | 49.5 ns at ss 1.0 V, reads that never complete counting until the sample point |
| The same, against the model | model_access_corners | 1,053 ns at ss 1.0 V, 36.3 ns at best over the five corners, a read behind a slow cycle counting as one that never completes |
| OTA inputs swapped in the header | stress_phase_margin | -109.9 to -113.0 deg over the ten loop runs |
| Missing bitline contact in the array script | LVS | no match |
| March C- descending elements run upwards | bist_bench | 30 failed checks, in the decoder case and four of the coupling cases |
| March C- third background typed as 5555 | bist_bench | 8 failed checks, all in the short of bits 0 and 2 |

## Open items

The macro as a whole is still a schematic periphery around a drawn array. signoff/pending, which CI prints, holds eight items.

| Item | State |
|---|---|
| pattern_errors_0v9 | With the 50 ns cycle at 0.9 V cycles still outlast the period at ss and sf 0 C: 136 and 184 bits wrong in CI. The third attempt, which changed the cycle's structure, is recorded in doc/failures.rst. |
| least_cycle, least_cycle_0v95, least_cycle_0v9 | 32, 55 and 100 ns or more at ss and sf 0 C against 30, 40 and 50 ns. First attempt. |
| access_time_0v95 | The cycle bench's reads at 50 ns lose an edge at 0.95 V, so they count as 49.5 ns against 30 ns. First attempt. |
| active_power_margin | 36.47 uW at tt 1.2 V against our 34 uW, since the power bench now moves every address bit and flips every cell it writes; the specification's 40 uW holds. First attempt. |
| weak_cell_read_fs | A column of 30 mismatched cells with the macro's read timing at fs 1.0 V 70 C split 98.4 mV at least, and its mean minus three sigma was below zero (doc/failures.rst). No fix has been tried yet. |
| ci_cpu_budget | CI's CPU time against its budget (Run time, below). |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.0 to 1.8 V, test supply 1.6 to 1.8 V |
| CLK | input | rising edge starts a self-timed access |
| CEN | input | chip enable, active low, sampled at the rising edge |
| WEN | input | write enable, active low, sampled at the rising edge |
| A[3:0] | input | word address, sampled at the rising edge |
| D[15:0] | input | write data, sampled at the rising edge |
| Q[15:0] | output | read data, held until the next read |
| STRESS | input | high regulates the array rail to VREF |
| VREF | analog input | stress reference from the tester, VDD - 150 mV, about 1.25 MOhm in stress mode |

## Release run

`make pattern-all-rows JOBS=4` wrote and read the checkerboard and its inverse in all sixteen rows at every corner at 1.0 and 1.8 V, on the extracted array, once and outside CI, from commit aff4083, whose circuits and pattern deck are those of a0f9776, the commit that CI ran. Every run had zero bit errors, and each run's own rows were met (the target judges each point on the rows stated at it and exits 0). Its ten runs, four at once, took 40.7 minutes of wall time and 130 CPU-minutes on this 8-core machine.

| Corner | Bit errors, 1.0 and 1.8 V | Access, 1.0 V | Access, 1.8 V | Least split, 1.0 V | Least WWLEN pulse, 1.0 V | Wall s, 1.0 and 1.8 V |
|---|---|---|---|---|---|---|
| tt 25 C | 0, 0 | 8.90 ns | 1.157 ns | 588 mV | 7.65 ns | 704, 844 |
| ss 0 C | 0, 0 | 17.53 ns | 1.331 ns | 474 mV | 14.33 ns | 689, 864 |
| ff 70 C | 0, 0 | 5.28 ns | 1.027 ns | 645 mV | 4.70 ns | 645, 837 |
| sf 0 C | 0, 0 | 19.37 ns | 1.134 ns | 963 mV | 13.57 ns | 714, 873 |
| fs 70 C | 0, 0 | 7.32 ns | 1.228 ns | 321 mV | 7.11 ns | 702, 854 |

## Run time

A whole-macro run holds about 4 GB, so `.ci/run` runs as many simulations at once as the cores and 4 GB a run allow (five on this machine, two on a two-core one). The table is printed by scripts/runtimes.py at the end of `.ci/run`. For a deck it takes the time that ngspice prints at its end, which ngspice calls elapsed time and which for a one-thread run is close to its CPU time. The command benches (model, bist and flow) print the CPU time of the tools that they ran. The figures are from the CI run on commit a0f9776.

| Configuration | Bench | Runs | CPU minutes | Seconds a run |
|---|---|---|---|---|
| array | array_standby | 1 | 0.3 | 16.6 |
| vesta_retain | bist | 1 | 0.4 | 23.8 |
| vesta_retain | cycle | 6 | 32.1 | 321.3 |
| vesta_retain | flow | 1 | 2.5 | 150.3 |
| vesta_retain | margins | 450 | 7.6 | 1.0 |
| vesta_retain | model | 7 | 6.7 | 57.8 |
| vesta_retain | pattern | 13 | 61.3 | 283.0 |
| vesta_retain | pin_timing | 4 | 25.1 | 376.2 |
| vesta_retain | power | 1 | 2.9 | 172.7 |
| vesta_retain | retention | 1 | 3.2 | 191.8 |
| vesta_retain | sa_offset | 300 | 6.5 | 1.3 |
| vesta_retain | standby | 1 | 1.2 | 70.3 |
| vesta_retain | stress | 10 | 24.7 | 148.4 |
| vesta_retain | stress_loop | 70 | 18.7 | 16.0 |
| vesta_retain | write_pulse | 300 | 2.4 | 0.5 |
| vesta_retain | faults | 18 | 11.6 | 38.7 |
| all | | 1184 | 207.3 | |

The sign-off of commit a0f9776 took 12,282 s of user and 519 s of system time for signoff/vesta_retain.toml, 213 CPU-minutes, and 47.6 min of wall time with five simulations at once, and 36 s of CPU and 31 s of wall time for signoff/array.toml. The whole of `.ci/run`, with the build and the tests, took 216 CPU-minutes and 49.7 min. The sign-off of commit b694690 took 170 CPU-minutes. This revision added the cycle runs at 0.95 and 0.9 V with their overrun segments (cycle from 9.2 to 32.1 CPU-minutes) and pin timing sweeps that test each input only in accepted accesses, with CEN in its own section (from 8.1 to 25.1 CPU-minutes). The sixth attempt at the budget, seven periods a supply on the cycle bench instead of thirteen (not compared in a run of its own) and the power and standby benches at trtol 3 (below), paid for less than a third of that.

We made the benches cheaper without dropping a row. Each change was compared once with the bench it replaced, at one corner, in single runs outside CI.

| Bench | Change | Before | After | Tolerance |
|---|---|---|---|---|
| stress, ss 1.6 V, schematic array | largest step 1 ns to 10 ns | drop 157.6 mV, 0 errors, 378 CPU-s | 157.6 mV, 0 errors, 143 CPU-s | 1 mV |
| stress, ss 1.6 V, extracted array | trtol 1 to 3 | 157.6 mV, 0 errors, 218 CPU-s | 157.6 mV, 0 errors, 156 CPU-s | 1 mV |
| stress, ss 1.6 V and ff 1.8 V, extracted array | largest step 10 ns to 25 ns | 157.6 and 160.6 mV, 0 errors | 157.6 and 160.6 mV, 0 errors, 13% less time | 1 mV |
| standby, ff 1.8 V, schematic array | largest step 1 ns to 10 ns with Gear's method | 0.1749 to 0.1765 uA, 142 CPU-s | 0.1733 to 0.1758 uA, 66 CPU-s | 2% |
| power, tt 1.2 V, schematic array | largest step 1 ns to 10 ns with Gear's method | 27.90 uW, 145 CPU-s | 27.82 uW, 161 CPU-s | 1% |
| retention, tt, schematic array | largest step 1 ns to 10 ns | 0 errors, 308 CPU-s | 0 errors, 223 CPU-s | no error |
| retention, tt, extracted array | trtol 1 to 3 | 0 errors | 0 errors, 251 CPU-s | no error |
| pattern, ss 1.0 V, schematic array | trtol 1 to 3 | access 26.02 ns, split 902 mV, 296 CPU-s | 26.68 ns, 891 mV, 208 CPU-s | 3%, both towards the limit |
| stress_loop, tt 1.8 V, schematic array | KLU and 10 points a decade | 65.57 deg, 2.332 MHz, 146.21 mV, 24 CPU-s | 65.49 deg, 2.331 MHz, 146.21 mV, 19 CPU-s | 0.5 deg |
| every macro bench | coupling capacitors grounded | see Array layout | 32% less time on pattern | 2% |
| pattern, ss 1.0 V, extracted array | largest step 1 ns to 5 ns, inputs moved at the falling clock edge | access 16.021 ns, split 665.5 mV, least WWLEN pulse 17.484 ns, 297 CPU-s | 16.021 ns, 666 mV, 17.566 ns, 284 CPU-s | 2% |
| pattern, ff 1.8 V and tt 1.2 V (16 rows), extracted array | the same | access 0.903 and 3.044 ns, 380 and 909 CPU-s | 0.903 and 3.044 ns, 312 and 749 CPU-s | 2% |
| stress_loop mismatch samples, tt 1.8 V | operating point alone, from a settled transient, no loop gain | 28 to 30 CPU-s a sample | 12.2 CPU-s a sample | 0.2 mV on the drop |
| margins, fs 1.0 V at 0 and 70 C, 30 samples | sweeps in 2 mV steps instead of 1 mV | SVNM 587.11 mV, write margin 173.05 mV, SINM -2.455 uA (3 sigma), 132 CPU-s for 90 runs | 587.10 mV, 172.94 mV, -2.455 uA, 77 CPU-s | 1 mV |
| stress, tt 1.8 V | inputs moved once a cycle with the falling clock edge, largest step 25 ns to 100 ns | drop 147.2 to 160.4 mV, settling 0.586 us, 0 errors, 2,037 time points, 196 CPU-s | 147.2 to 160.3 mV, 0.603 us, 0 errors, 1,660 points, 167 CPU-s | 1 mV, settling 5% |
| standby, ff 1.8 V | inputs moved once a cycle with the falling clock edge | 0.804 uA (CI) | 0.8006 to 0.8039 uA, 94 CPU-s | 2% |
| retention, tt | the same | 0 errors, 214 CPU-s (CI) | 0 errors, 204 CPU-s | no error |
| cycle, sf 1.0 V 0 C | periods stop at 24 ns instead of 20 ns | least cycle 34 ns (CI) | 34 ns | the same period |
| model, tt 1.2 V, load deck | largest step 0.1 ns to 0.25 ns | charges of the six loads, 37 CPU-s | each within 0.6%, split agreement 0.65% to 0.83%, 24 CPU-s | 1% |
| power, tt 1.2 V, every address bit moving | trtol 1 to 3 | 35.38 uW, 240 CPU-s | 35.12 uW, 162 CPU-s | 1% |
| standby, ff 1.8 V | trtol 1 to 3 | 0.8006 to 0.8039 uA, 92 CPU-s | 0.8006 to 0.8039 uA, 74 CPU-s | 2% |

We also tried looser tolerances on the pattern bench at ss 1.0 V 0 C, against a reference run at trtol=1 with a 1 ns largest step (access 17.095 ns, least split 644.5 mV, least WWLEN pulse 15.04 ns). The bench as it stands read 17.25 ns, 660.9 mV and 15.35 ns. chgtol 3e-14 and 1e-13, trtol 5 and reltol 2e-3 cut the time points by up to half, but took the least WWLEN pulse to 17.18, 18.58, 16.49 and 17.49 ns, 10 to 24% from the reference, on a row that must not read long. None was kept.

The power bench took Gear's method for its correctness, not its speed. With a 10 ns step the trapezoidal rule left the supply current ringing by about 79 uA from one point to the next (doc/failures.rst). The loop bench on the extracted array needs KLU in any case, since the default solver took 127 CPU-s a run there.

The whole of `.ci/run` takes more than the 150 CPU-minutes that would let it land within 120 minutes on a two-core machine with room to spare. At 216 CPU-minutes with the build and tests it should take about 110 minutes there, close to the limit, which we have not run. It stands in signoff/pending as ci_cpu_budget, with this sixth attempt recorded. Pin timing at trtol 3 moved the CEN and D setups by up to 0.3 ns against the sweep's 50 ps steps, and the retention bench at a 100 ns step ran slower, so neither was kept. The pattern bench's 61 CPU-minutes and the pin timing's 25 are now the places to look.

## Array layout

layout/array.tcl draws the array and nothing else. The ST-10T cell is one Tcl procedure, placed mirrored so that each pair of rows shares its taps, n-well and VDDA rail. Its two halves are mirror images apart from the one place where the cross-coupling crosses over (Q in local interconnect, QB in metal 1 above it). A ring of dummy cells and the replica row give every real cell the same neighbours. The array's n-well sits on VDDA and the precharge row's on VDD.

| Item | Value |
|---|---|
| Cell, which is also the pitch | 4.42 um x 3.32 um, 14.67 um2 |
| 16 x 16 core | 70.72 um x 53.12 um |
| Array with dummies, replica row, precharge row and VDDA straps | 80.96 um x 63.26 um, 5121.5 um2 |
| Bitline BL7, extracted wire capacitance | 10.8 fF (first-cut estimate 8 fF) |
| Wordline WL7, extracted wire capacitance | 26.4 fF (first-cut estimate 12 fF) |

The capacitances are the sums of every capacitor on the net in Magic's extraction, to ground and to other nets, without the devices' own junction and gate capacitance. WL7 couples 8.9 fF to WWL7 and 7.6 fF to WL6. The pictures doc/array.png and doc/bitcell.png are drawn from the GDS by doc/plot_layout.py (`make pictures`).

The macro benches simulate the extraction with each capacitor between two signal nets replaced by one to ground on each net (scripts/decouple.py, `make extracted`). Each net keeps its whole capacitance. That is exact where the other net holds still and counts too much where both move the same way, as WL and WWL do in a write. We compared it once with the coupled netlist on the pattern bench at ss 1.0 V 0 C, on the control as it stood before its drivers were trimmed for power, and we hold it to 2% on access time and split.

| Figure, ss 1.0 V 0 C | Coupled | Grounded | Change |
|---|---|---|---|
| Bit errors | 0 | 0 | |
| Read access time | 16.219 ns | 16.216 ns | -0.02% |
| Least split at SAE | 716.4 mV | 706.6 mV | -1.4% |
| Least WWLEN pulse | 17.686 ns | 17.75 ns | +0.4% |
| ngspice CPU time | 428 s | 293 s | -32% |

The checkerboard never puts a floating bitline beside a falling one, which is the one case where grounding a coupling reads optimistic. A word of all zeros and one of all ones do, since every BL (or every BLB) falls together and each column's floating complement sits 2.32 fF from the next column's falling line. We read both once on each netlist at fs 1.0 V 70 C, where the split is least, with `make read-split-coupled` outside CI.

| Figure, fs 1.0 V 70 C, solid words | Coupled | Grounded | Change |
|---|---|---|---|
| Bit errors | 0 | 0 | |
| Read access time | 6.157 ns | 6.101 ns | -0.9% |
| Least split at SAE, 0000 in row 5 | 307.1 mV | 329.3 mV | +7.2% |
| Least split at SAE, FFFF in row 10 | 283.4 mV | 298.0 mV | +5.2% |
| ngspice CPU time | 95.1 s | 81.5 s | -14% |

So for solid words the grounded netlist reads the least split about 5% high, more than the 2% that the checkerboard comparison above holds. Taking 5% off the least split of the pattern runs (285.6 mV at fs on b694690, 322.0 mV on a0f9776) gives about 271 and 306 mV, which we worked out and did not simulate, still far above the offset limit. The split of a mismatched cell is the larger gap (datasheet, Figures of the specification).

## Using it

We need these tools on the path, as the machine provides them: `signoff` (the project's sign-off command), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and GNU make, with OpenROAD-flow-scripts under `FLOW_HOME` and the SKY130 kit under `PDK_ROOT` (default /opt/pdk). Only `SIGNOFF PASS` from `signoff run` is signed off. Until every open item is closed the verdict of the macro is `SIGNOFF OPEN`, and signoff/pending lists each item with its reason.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make pattern` | builds the netlists and the array's layout and extraction, says what it runs, writes and reads the checkerboard and its inverse in all 16 rows at tt 1.2 V 25 C (one run of about 15 CPU-minutes and 4 GB), prints signoff's table, and exits 0 where every row stated at tt 1.2 V holds and 1 where one does not |
| `make test` | installs numpy and pytest if missing and runs the tests of the measurement scripts |

`make pattern-all-rows` writes and reads all 16 rows at every corner at 1.0 and 1.8 V, which CI leaves out for its time, prints each point's table and judges each point on the rows stated at it; `JOBS=4` runs four points at once (about 16 GB). It must pass before a release. Three more runs stay out of CI and were run once each: `make pin-window` writes and reads the short pattern at sf 1.0 V 0 C with every input held only through its stated setup and hold, `make read-split-coupled` reads solid words on the coupled and the grounded extraction at fs 1.0 V 70 C, and `make read-split-weak-cell` reads a column of mismatched cells there (its rows miss, which the datasheet records). `make pictures` draws doc/array.png and doc/bitcell.png again from the GDS, and `make curves` runs the margins, pattern, stress and cycle benches and draws the datasheet's curves (about an hour, most of it the six cycle runs). `signoff sim signoff/vesta_retain.toml model --corner tt` runs the model bench alone at tt 1.2 V and 1.0 V, with the read on the extracted macro, in about 3 CPU-minutes.

`.ci/run` builds everything, runs the tests, then `signoff run` on each configuration in signoff/, and prints the run-time table.

## Layout of the repository

| Path | Content |
|---|---|
| cells/ | leaf cells as xschem schematics |
| spice/ | assemblies (array, row decoder, control, top) and the array preloads; array, decoder and top are typed out by the script beside each |
| layout/ | the Magic Tcl script that draws the array |
| model/ | the real-number SystemVerilog model of the macro |
| rtl/ | the March C- self-test in synthesisable SystemVerilog |
| flow/ | the OpenROAD flow's configuration and constraints for the self-test |
| benches/ | ngspice decks, one a bench, the pin stimulus that scripts/stimulus.py writes, and the Icarus benches of the model and the self-test |
| scripts/ | measurement scripts that turn ngspice output into figures, the command benches of the model, the self-test and the flow, the extraction's decoupling and the periphery's area estimate |
| tests/ | tests of the measurement scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | the datasheet, design review table, design failures, crossings, and the curves and layout pictures with the scripts that draw them |
