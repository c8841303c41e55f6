# VESTA-RETAIN

VESTA-RETAIN is a 256-bit SRAM macro for SKY130, organised as 16 words of 16 bits, that keeps a PMIC's trim, sequencing and fault-log words on the always-on rail. It reads and writes from 1.0 to 1.8 V and 0 to 70 C. The array uses a Schmitt-trigger 10T bitcell with separate read and write wordlines, and a regulated PMOS header lowers the array rail by 150 mV in stress mode so that production test can screen weak cells at the 1.6 to 1.8 V test supply. Every device is sky130_fd_pr nfet_01v8 or pfet_01v8, apart from the header's poly resistors and MIM capacitors.

This is the first cut. Every block is at transistor level from its schematic, and nothing is drawn yet.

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

## Results

Every figure below is from the schematic netlists, from the `signoff run` of `.ci/run` on this revision (54.4 min wall on 8 cores). Worst is the worst value over the corners and mismatch samples that the row names. Nothing is drawn or extracted yet, so the rows that the specification states on the extracted array stand open in signoff/pending under array_layout.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Checkerboard and inverse, bit errors, typical | 0 | 0 | tt 1.2 V, all 16 rows |
| Pattern bit errors, every corner at 1.0 and 1.8 V | 0 | 0 | rows 0, 5, 10, 15 and their next rows |
| Read access time, 1.0 V slow 0 C | at most 30 ns | 26.0 ns | ss 1.0 V |
| Read SVNM, mean minus 3 sigma, 1.0 V | at least 60 mV | 439.6 mV | sf 70 C, 30 samples |
| Read SVNM, mean minus 3 sigma, 0.9 V (stretch) | at least 30 mV | 380.4 mV | sf, 30 samples |
| Write margin, mean minus 3 sigma, 1.0 V | at least 100 mV | 173.1 mV | fs 0 C, 30 samples |
| Read SINM, mean minus 3 sigma, 1.0 V | measured | -2.19 uA | tt 0 C, 30 samples |
| Array rail drop in stress mode | 110 to 190 mV | 156.9 to 160.6 mV | every corner at 1.6 and 1.8 V |
| Stored data through stress entry, hold and exit | 0 errors | 0 | every corner at 1.6 and 1.8 V |
| Stress regulator phase margin | at least 45 deg | 65.5 deg | sf 1.8 V |
| Stress drop under mismatch, array as load | 110 to 190 mV | 133.4 mV | tt 1.8 V, 30 samples |
| Standby current, 1.8 V fast 70 C | at most 2 uA | 0.177 uA | ff, VREF at 0 V and at VDD - 150 mV |
| Power, alternating reads and writes at 10 MHz | at most 40 uW | 27.9 uW | tt 1.2 V |
| Retention with the rail at 0.8 V (stretch) | 0 errors | 0 | tt |
| Sense amplifier offset, mean plus 3 sigma, 1.0 V | at most 40 mV | 34.3 mV | sf 0 C, 30 samples |
| Least bitline split at SAE | at least 40 mV | 345 mV | fs 1.0 V |

The model, the self-test and its flow are not built yet, so their six rows are not measured and stand in signoff/pending.

## Run time

The first whole-macro pattern run at tt 1.2 V, with all 16 rows, took 15.5 CPU seconds a clock cycle, 17 min 20 s of wall time and 3.88 GB at its peak. The bench time-outs in signoff/vesta_retain.toml are set from it and from the other benches' runs at tt. The whole of `.ci/run` took 54.4 min of wall time on 8 cores with five simulations at once, which is under the 60 min cap but above the 30 min aim. Outside tt 1.2 V the pattern bench already writes only four rows and their next rows.

## Using it

We need these tools on the path, as the machine provides them: `signoff` (the project's sign-off command), ngspice, xschem and GNU make, with the SKY130 kit under `PDK_ROOT` (default /opt/pdk). Only `SIGNOFF PASS` from `signoff run` is signed off. Until every open item is closed the verdict is `SIGNOFF OPEN`, and signoff/pending lists each item with its reason.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make pattern` | builds the netlists and writes and reads the checkerboard and its inverse in all 16 rows at tt 1.2 V 25 C, and prints bit_errors and t_access_ns |
| `make test` | installs numpy and pytest if missing and runs the tests of the measurement scripts |

`make pattern-all-rows` writes and reads all 16 rows at every corner at 1.0 and 1.8 V, which CI leaves out for its time, and prints each corner's table. It must pass before a release.

`.ci/run` builds everything, runs the tests and then `signoff run` on each configuration in signoff/, with at most five simulations at once.

## Layout of the repository

| Path | Content |
|---|---|
| cells/ | leaf cells as xschem schematics |
| spice/ | assemblies (array, row decoder, control, top) and the array preloads; array, decoder and top are typed out by the script beside each |
| benches/ | ngspice decks, one a bench, and the pin stimulus that scripts/stimulus.py writes |
| scripts/ | measurement scripts that turn ngspice output into figures |
| tests/ | tests of the measurement scripts, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review table and design failures |
