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
