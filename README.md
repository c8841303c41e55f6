# VESTA-RETAIN

VESTA-RETAIN is a 256-bit SRAM macro for SKY130, organised as 16 words of 16 bits, that keeps a PMIC's trim, sequencing and fault-log words on the always-on rail. It reads and writes from 1.0 to 1.8 V and 0 to 70 C. The array uses a Schmitt-trigger 10T bitcell with separate read and write wordlines, and a regulated PMOS header lowers the array rail by 150 mV in stress mode so that production test can screen weak cells at the 1.6 to 1.8 V test supply. Every device is sky130_fd_pr nfet_01v8 or pfet_01v8, apart from the header's poly resistors and MIM capacitors.

The bitcell array, with its replica row, edge dummies and precharge row, is drawn in Magic and signed off with DRC and LVS. Every whole-macro bench simulates its extraction with the schematic periphery. A real-number SystemVerilog model, timed by block runs at each corner, stands for the macro in logic, and a March C- self-test in SystemVerilog goes through the OpenROAD flow.

The datasheet, doc/datasheet.rst, gives the pins, the timing at each corner, the tester procedure, every figure of the specification with its limit, value, source and run, the area and the main curves.

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit 91b2daf, which took 45.7 min of wall time on 8 cores. An earlier run on commit 5ae464c, whose scripts differed only in two helpers that print the same figures, gave the same figures. The commits after 91b2daf change only documents and the reasons in signoff/pending. The whole-macro figures are from the extracted array with the schematic periphery. signoff's own table calls them "met on the schematic", because the periphery is still schematic. The bitcell, sense amplifier and loop figures are from schematics, the loop's with the extracted array as its load. Worst is the worst value over the corners and mismatch samples that the row names.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Checkerboard and inverse, bit errors, typical | 0 | 0 | tt 1.2 V, all 16 rows |
| Pattern bit errors, every corner at 1.0 and 1.8 V | 0 | 0 | rows 0, 5, 10, 15 and their next rows |
| Read access time, 1.0 V slow 0 C | at most 30 ns | 16.0 ns | ss 1.0 V |
| Read access time, every corner at 1.0 V | at most 30 ns | 18.0 ns | sf 1.0 V 0 C |
| Least bitline split at SAE | at least 40 mV | 277 mV | fs 1.0 V 70 C |
| Read SVNM, mean minus 3 sigma, 1.0 V | at least 60 mV | 439.6 mV | sf 70 C, 30 samples |
| Read SVNM, mean minus 3 sigma, 0.9 V (stretch) | at least 30 mV | 380.4 mV | sf, 30 samples |
| Write margin, mean minus 3 sigma, 1.0 V | at least 100 mV | 173.1 mV | fs 0 C, 30 samples |
| Read SINM, mean minus 3 sigma, 1.0 V | measured | -2.19 uA | tt 0 C, 30 samples |
| Cells not written by a 10 ns WWLEN pulse, ss and sf | 0 | 0 | 1.0 V, 0 and 70 C, 30 samples each |
| Cells not written by a 4 ns WWLEN pulse, tt, ff and fs | 0 | 0 | 1.0 V, 0 and 70 C, 30 samples each |
| Least WWLEN pulse in the pattern runs, ss and sf | at least 10 ns | 17.0 ns | sf 1.0 V |
| Least WWLEN pulse in the pattern runs, tt, ff and fs | at least 4 ns | 4.77 ns | ff 1.0 V |
| Array rail drop in stress mode | 110 to 190 mV | 156.9 to 160.6 mV | every corner at 1.6 and 1.8 V |
| Stored data through stress entry, hold and exit | 0 errors | 0 | every corner at 1.6 and 1.8 V |
| Stress regulator phase margin | at least 45 deg | 63.5 deg | ff 1.8 V |
| Stress drop under mismatch, array as load | 110 to 190 mV | 133.4 mV | tt 1.8 V, 30 samples |
| Standby current, 1.8 V fast 70 C | at most 2 uA | 0.147 uA | ff, VREF at 0 V and at VDD - 150 mV |
| Standby current of the drawn array alone | at most 2 uA | 0.0165 uA | ff 1.8 V 70 C |
| Power, alternating reads and writes at 10 MHz | at most 40 uW | 38.5 uW | tt 1.2 V |
| Retention with the rail at 0.8 V (stretch) | 0 errors | 0 | tt |
| Sense amplifier offset, mean plus 3 sigma, 1.0 V | at most 40 mV | 34.6 mV | sf 70 C, 30 samples |

signoff/array.toml ended SIGNOFF PASS: no DRC error in the kit's KLayout deck or Magic's full rules, an LVS match of 3,288 devices and 69 ports, and the planted missing bitline contact caught by LVS. The power has 4% of margin left. The model, the self-test and its flow are not built yet, so their six rows are not measured and stand in signoff/pending.

The planted faults were caught in the same run. The row driver's pull-up drawn 1.8 um long left 128 wrong bits at ss 1.0 V, and their reads count as lasting until the sample point, 49.5 ns against the 30 ns of access_time. The header's OTA inputs swapped read as a phase margin of -113.6 to -116.7 deg over the ten loop runs. The missing bitline contact failed LVS.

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
 CLK  +------+--+   PCHB, WE, SAE          +-----------+----------+
 ---->|  ctrl   |------------------------->| wdrv x16  |  sa x16  |---> Q[15:0]
 CEN  | flops   |                          +-----------+----------+
 WEN  +---------+                               ^ D[15:0]
```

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
| VREF | analog input | stress reference from the tester, VDD - 150 mV |

## Run time

A whole-macro run holds about 4 GB, so `.ci/run` runs as many simulations at once as the cores and 4 GB a run allow (five on this machine, two on a two-core one). The table is printed by scripts/runtimes.py at the end of `.ci/run` from the time that each deck prints at its end. ngspice calls it elapsed time, and for a one-thread run it is close to its CPU time.

| Configuration | Bench | Runs | ngspice minutes | Seconds a run |
|---|---|---|---|---|
| array | array_standby | 1 | 0.3 | 18.9 |
| vesta_retain | margins | 450 | 15.3 | 2.0 |
| vesta_retain | pattern | 11 | 83.5 | 455.4 |
| vesta_retain | power | 1 | 5.2 | 313.7 |
| vesta_retain | retention | 1 | 4.8 | 288.7 |
| vesta_retain | sa_offset | 300 | 7.0 | 1.4 |
| vesta_retain | standby | 1 | 2.0 | 120.2 |
| vesta_retain | stress | 10 | 26.2 | 157.0 |
| vesta_retain | stress_loop | 70 | 44.5 | 38.2 |
| vesta_retain | write_pulse | 300 | 2.1 | 0.4 |
| vesta_retain | faults | 11 | 9.9 | 54.2 |
| all | | 1156 | 200.9 | |

The whole of `.ci/run` on commit 91b2daf took 11,966 s of user and 478 s of system time, 207 CPU-minutes, and 45.7 min of wall time with five simulations at once. The run on commit 5ae464c, with the same decks, took 171 CPU-minutes and 37.6 min, so the same work varies by about a fifth from run to run on this machine. The pattern run with all sixteen rows at tt 1.2 V took 14.6 min in the earlier run, and each four-row pattern run about 5 min.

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

The power bench took Gear's method for its correctness, not its speed. With a 10 ns step the trapezoidal rule left the supply current ringing by about 79 uA from one point to the next (doc/failures.rst). The loop bench on the extracted array needs KLU in any case, since the default solver took 127 CPU-s a run there.

The whole of `.ci/run` still takes more than the 150 CPU-minutes that would let it land within 120 minutes on a two-core machine with room to spare. At 171 to 207 CPU-minutes it should take about 90 to 105 minutes there, which we have not run. It stands in signoff/pending as ci_cpu_budget.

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

## Using it

We need these tools on the path, as the machine provides them: `signoff` (the project's sign-off command), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and GNU make, with OpenROAD-flow-scripts under `FLOW_HOME` and the SKY130 kit under `PDK_ROOT` (default /opt/pdk). Only `SIGNOFF PASS` from `signoff run` is signed off. Until every open item is closed the verdict of the macro is `SIGNOFF OPEN`, and signoff/pending lists each item with its reason.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make pattern` | builds the netlists and the array's layout and extraction, says what it runs, writes and reads the checkerboard and its inverse in all 16 rows at tt 1.2 V 25 C (one run of about 15 CPU-minutes and 4 GB), and ends with the table of its figures |
| `make test` | installs numpy and pytest if missing and runs the tests of the measurement scripts |

`make pattern-all-rows` writes and reads all 16 rows at every corner at 1.0 and 1.8 V, which CI leaves out for its time, and prints each corner's table. It must pass before a release. `make pictures` draws doc/array.png and doc/bitcell.png again from the GDS, and `make curves` runs the margins, pattern and stress benches once each and draws the datasheet's curves (about 10 minutes).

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
