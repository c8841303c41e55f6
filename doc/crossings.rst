Crossings
=========

The sign-off corners tie each process skew to one temperature and supply, so ss runs cold and ff runs hot. The specification's ranges also allow the other pairings, and we ran each block's shortest bench once at those crossings, outside CI. The bitcell and the sense amplifier were run at 1.0 V, slow at 70 C and fast at 0 C, with 30 mismatch samples. The header's loop bench was run at 1.6 V, the low end of the test supply, with the same two crossings and with the poly resistors and capacitors skewed against the transistors.

The bitcell, write-pulse, sense-amplifier and loop figures are from schematics, the loop's with the schematic array as its load. The pattern runs simulated the extracted array, with its coupling capacitors grounded, and the schematic periphery. The ss and ff corners keep their own resistor and capacitor skew (high with ss, low with ff) unless the crossing says otherwise.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 20 10 12 22

   * - Block
     - Bench
     - Crossing
     - Figure
     - Limit
     - Value
     - Command
   * - bitcell
     - margins
     - ss, 1.0 V, 70 C
     - read SVNM, mean minus three sigma
     - at least 60 mV
     - 543.6 mV
     - ``signoff sim signoff/vesta_retain.toml margins --corner ss --at vdd=1.0 --at temp=70 --samples 30``
   * - bitcell
     - margins
     - ss, 1.0 V, 70 C
     - write margin, mean minus three sigma
     - at least 100 mV
     - 248.6 mV
     - as above
   * - bitcell
     - margins
     - ff, 1.0 V, 0 C
     - read SVNM, mean minus three sigma
     - at least 60 mV
     - 487.4 mV
     - ``signoff sim signoff/vesta_retain.toml margins --corner ff --at vdd=1.0 --at temp=0 --samples 30``
   * - bitcell
     - margins
     - ff, 1.0 V, 0 C
     - write margin, mean minus three sigma
     - at least 100 mV
     - 298.9 mV
     - as above
   * - bitcell
     - write_pulse
     - ss, 1.0 V, 70 C
     - cells not written by a 10 ns WWLEN pulse, any sample
     - 0
     - 0 (slowest flip 1.75 ns)
     - ``signoff sim build/bitcell/crossings.toml write_pulse --corner ss --at vdd=1.0 --at temp=70 --samples 30``
   * - bitcell
     - write_pulse
     - ss, 1.0 V, 70 C
     - cells not written by an 8.4 ns WWLEN pulse, bitlines released as in the macro, any sample
     - 0
     - 0 (slowest flip 1.84 ns)
     - ``signoff sim signoff/vesta_retain.toml write_pulse --corner ss --at vdd=1.0 --at temp=70 --at pulse=8.4 --samples 30 -j 2``
   * - bitcell
     - write_pulse
     - ff, 1.0 V, 0 C
     - cells not written by a 10 ns WWLEN pulse, any sample
     - 0
     - 0 (slowest flip 1.52 ns)
     - ``signoff sim build/bitcell/crossings.toml write_pulse --corner ff --at vdd=1.0 --at temp=0 --samples 30``
   * - sense amplifier
     - sa_offset
     - ss, 1.0 V, 70 C
     - input offset, mean plus three sigma
     - at most 40 mV
     - 30.7 mV
     - ``signoff sim signoff/vesta_retain.toml sa_offset --corner ss --at vdd=1.0 --at temp=70 --samples 30``
   * - sense amplifier
     - sa_offset
     - ff, 1.0 V, 0 C
     - input offset, mean plus three sigma
     - at most 40 mV
     - 32.4 mV
     - ``signoff sim signoff/vesta_retain.toml sa_offset --corner ff --at vdd=1.0 --at temp=0 --samples 30``
   * - header
     - stress_loop
     - ss, 1.6 V, 70 C
     - phase margin
     - at least 45 deg
     - 71.1 deg
     - ``signoff sim signoff/vesta_retain.toml stress_loop --corner ss --at vdd=1.6 --at temp=70 --samples 0``
   * - header
     - stress_loop
     - ss, 1.6 V, 70 C
     - rail drop, no mismatch
     - 110 to 190 mV
     - 148.6 mV
     - as above
   * - header
     - stress_loop
     - ff, 1.6 V, 0 C
     - phase margin
     - at least 45 deg
     - 68.1 deg
     - ``signoff sim signoff/vesta_retain.toml stress_loop --corner ff --at vdd=1.6 --at temp=0 --samples 0``
   * - header
     - stress_loop
     - ff, 1.6 V, 0 C
     - rail drop, no mismatch
     - 110 to 190 mV
     - 148.7 mV
     - as above
   * - header
     - stress_loop
     - ff transistors, resistors and capacitors high, 1.6 V, 70 C
     - phase margin
     - at least 45 deg
     - 69.7 deg
     - ``signoff sim build/bitcell/crossings.toml stress_loop --corner ff_res_high --at vdd=1.6 --samples 0``
   * - header
     - stress_loop
     - ff transistors, resistors and capacitors high, 1.6 V, 70 C
     - rail drop, no mismatch
     - 110 to 190 mV
     - 144.8 mV
     - as above
   * - header
     - stress_loop
     - ss transistors, resistors and capacitors low, 1.6 V, 0 C
     - phase margin
     - at least 45 deg
     - 65.5 deg
     - ``signoff sim build/bitcell/crossings.toml stress_loop --corner ss_res_low --at vdd=1.6 --samples 0``
   * - header
     - stress_loop
     - ss transistors, resistors and capacitors low, 1.6 V, 0 C
     - rail drop, no mismatch
     - 110 to 190 mV
     - 146.7 mV
     - as above
   * - control, decoder, write driver, precharge
     - pattern
     - ss, 1.0 V, 70 C
     - bit errors, read access time, least split at SAE
     - 0, at most 30 ns, at least 40 mV
     - 0, 8.27 ns, 439 mV
     - ``signoff sim signoff/vesta_retain.toml pattern --corner ss --at vdd=1.0 --at temp=70 --samples 0``
   * - control, decoder, write driver, precharge
     - pattern
     - ss, 1.0 V, 70 C
     - least WWLEN pulse
     - at least the pulse every cell writes within
     - 8.50 ns (cells write within 8.4 ns, see below)
     - as above
   * - control, decoder, write driver, precharge
     - pattern
     - ff, 1.0 V, 0 C
     - bit errors, read access time, least split at SAE
     - 0, at most 30 ns, at least 40 mV
     - 0, 6.5 ns, 752 mV
     - ``signoff sim signoff/vesta_retain.toml pattern --corner ff --at vdd=1.0 --at temp=0 --samples 0``
   * - control, decoder, write driver, precharge
     - pattern
     - ff, 1.0 V, 0 C
     - least WWLEN pulse
     - at least 4 ns at ff
     - 7.1 ns
     - as above

The commands on ``build/bitcell/crossings.toml`` used a working copy of the configuration that adds the two skewed corners and the write_pulse bench. It is not part of the project.

Write pulse at ss, 70 C
-----------------------

The pattern bench at ss, 1.0 V, 70 C gives a least WWLEN pulse of 8.50 ns, under the 10 ns that the write-pulse rows state for ss, which they take at 0 C where the cells are slowest. We judged the crossing at the pulse it has. The write-pulse bench, with the column's own write driver releasing the bitlines as WE falls with WWLEN, the row's own NAND2 and driver, and the extracted wire on both wordlines, wrote all 30 mismatched cells at ss, 1.0 V, 70 C within an 8.4 ns pulse, the slowest in 1.84 ns, and the pattern run wrote and read every row without an error. The case is therefore no longer open. Both runs are from the control with reads that end at SAE and the write chain's nfet first stage, the pattern bench at its 5 ns largest step. On the control before that change the same runs gave 9.05 ns and a slowest flip of 1.92 ns within 9 ns.

Misses
------

- The loop bench at ff, 1.6 V, 0 C first gave no figure. Its operating point fell back on gmin stepping, which dropped the cell nodesets and left every cell near its midpoint, and the loop script refused the run as it should. Two more attempts, with nodesets on every real cell's inner nodes and without the header's bias nodesets, fell back in the same way. The loop bench now turns gmin stepping off and takes its operating point from a settled transient of the same circuit where Newton fails, and the run above is from the header with the 7.2 pF decap and the 40 uA stress load, with the extracted array as its load. The ss, 1.6 V, 70 C rows are from the same header. The two rows with skewed resistors and capacitors are from the header before that change (1.8 pF decap, no stress load, the reference divider at the VDDA divider's resistance) and were not run again. Newton still fails at this crossing, so the loop gain is taken at the transient's point, which lies within 0.01 mV of the settled one. The run took 146 CPU-s against about 30 s at the sign-off corners, for the failed Newton attempts.

Not run
-------

- The loop bench's mismatch row (rail drop, 30 samples) was not run at any crossing, since each run takes minutes and holds 2.6 GB. The drops above are from the run without mismatch.
- The stress, standby, power and retention benches were not run at the crossings. The pattern bench ran on the extracted array with the schematic periphery.
- SINM has no limit. At the crossings its mean minus three sigma was -1.23 uA (ss, 70 C) and -1.34 uA (ff, 0 C), which says that the spread of SINM over 30 samples is wide against its mean, as at the sign-off corners.
