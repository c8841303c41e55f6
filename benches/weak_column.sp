VESTA-RETAIN read of a mismatched cell in one column of the macro, a zero and a one
.option num_threads=1

* TIMING
* PCHB, the wordline and SAE follow the solid-word read of row 10 on the extracted macro at
* fs 1.0 V 70 C, where the wordline rose 2.00 ns after PCHB and SAE 1.56 ns after the wordline,
* the shorter of the two rows read there. The bench prints its own spans beside its splits.
.param release=2n
.param release_edge=0.3n
.param enable_at=3.325n
.param enable_edge=0.3n
.param sense_at=5.535n
.param sense_edge=0.35n
.csparam tstop={sense_at + sense_edge + 1n}

* SUPPLIES
* The array rail is VDD here. In the macro the header's pass device sits between them.
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vpchb pchb 0 pwl(0 0 {release} 0 {release + release_edge} {vdd})
vsae sae 0 pwl(0 0 {sense_at} 0 {sense_at + sense_edge} {vdd})

* WORDLINE
* The row's own NAND2 and driver. The wordline carries the read gates of fourteen more cells
* (20.5 fF) and its extracted wire (26.4 fF on WL7).
venable enable 0 pwl(0 0 {enable_at} 0 {enable_at + enable_edge} {vdd})
xwordgate enable vdd wordlineb vdd 0 nand2
xworddriver wordlineb wl vdd 0 wldrv
cwl wl 0 46.9f

* COLUMNS
* Every cell is the schematic leaf, whose drains on the bitlines are larger than the drawn ones, so
* the column splits less than the macro. With the timing above it split 276 mV without mismatch,
* where the macro split 298 mV. The wire is BL7's and BLB7's extracted capacitance, grounded as in
* the macro benches.

* COLUMN OF ZEROS
* The read cell holds a zero and the fifteen others a one, so any leak of their read ports is on BLB.
xzero0 bl_zero blb_zero wl 0 vdda 0 bitcell
xzero1 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero2 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero3 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero4 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero5 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero6 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero7 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero8 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero9 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero10 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero11 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero12 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero13 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero14 bl_zero blb_zero 0 0 vdda 0 bitcell
xzero15 bl_zero blb_zero 0 0 vdda 0 bitcell
xprechargezero bl_zero blb_zero pchb vdd precharge
xwritezero 0 0 0 bl_zero blb_zero vdd 0 wdrv
xsensezero bl_zero blb_zero sae qzero vdd 0 sa
cqzero qzero 0 10f
cwirezero bl_zero 0 10.815f
cwirezerob blb_zero 0 10.884f

* COLUMN OF ONES
* The read cell holds a one and the fifteen others a zero, so any leak of their read ports is on BL.
xone0 bl_one blb_one wl 0 vdda 0 bitcell
xone1 bl_one blb_one 0 0 vdda 0 bitcell
xone2 bl_one blb_one 0 0 vdda 0 bitcell
xone3 bl_one blb_one 0 0 vdda 0 bitcell
xone4 bl_one blb_one 0 0 vdda 0 bitcell
xone5 bl_one blb_one 0 0 vdda 0 bitcell
xone6 bl_one blb_one 0 0 vdda 0 bitcell
xone7 bl_one blb_one 0 0 vdda 0 bitcell
xone8 bl_one blb_one 0 0 vdda 0 bitcell
xone9 bl_one blb_one 0 0 vdda 0 bitcell
xone10 bl_one blb_one 0 0 vdda 0 bitcell
xone11 bl_one blb_one 0 0 vdda 0 bitcell
xone12 bl_one blb_one 0 0 vdda 0 bitcell
xone13 bl_one blb_one 0 0 vdda 0 bitcell
xone14 bl_one blb_one 0 0 vdda 0 bitcell
xone15 bl_one blb_one 0 0 vdda 0 bitcell
xprechargeone bl_one blb_one pchb vdd precharge
xwriteone 0 0 0 bl_one blb_one vdd 0 wdrv
xsenseone bl_one blb_one sae qone vdd 0 sa
cqone qone 0 10f
cwireone bl_one 0 10.815f
cwireoneb blb_one 0 10.884f

* STORED DATA
.ic v(xzero0.q)=0 v(xzero0.qb)={vdd} v(xone0.q)={vdd} v(xone0.qb)=0
.ic v(xzero1.q)={vdd} v(xzero1.qb)=0 v(xone1.q)=0 v(xone1.qb)={vdd}
.ic v(xzero2.q)={vdd} v(xzero2.qb)=0 v(xone2.q)=0 v(xone2.qb)={vdd}
.ic v(xzero3.q)={vdd} v(xzero3.qb)=0 v(xone3.q)=0 v(xone3.qb)={vdd}
.ic v(xzero4.q)={vdd} v(xzero4.qb)=0 v(xone4.q)=0 v(xone4.qb)={vdd}
.ic v(xzero5.q)={vdd} v(xzero5.qb)=0 v(xone5.q)=0 v(xone5.qb)={vdd}
.ic v(xzero6.q)={vdd} v(xzero6.qb)=0 v(xone6.q)=0 v(xone6.qb)={vdd}
.ic v(xzero7.q)={vdd} v(xzero7.qb)=0 v(xone7.q)=0 v(xone7.qb)={vdd}
.ic v(xzero8.q)={vdd} v(xzero8.qb)=0 v(xone8.q)=0 v(xone8.qb)={vdd}
.ic v(xzero9.q)={vdd} v(xzero9.qb)=0 v(xone9.q)=0 v(xone9.qb)={vdd}
.ic v(xzero10.q)={vdd} v(xzero10.qb)=0 v(xone10.q)=0 v(xone10.qb)={vdd}
.ic v(xzero11.q)={vdd} v(xzero11.qb)=0 v(xone11.q)=0 v(xone11.qb)={vdd}
.ic v(xzero12.q)={vdd} v(xzero12.qb)=0 v(xone12.q)=0 v(xone12.qb)={vdd}
.ic v(xzero13.q)={vdd} v(xzero13.qb)=0 v(xone13.q)=0 v(xone13.qb)={vdd}
.ic v(xzero14.q)={vdd} v(xzero14.qb)=0 v(xone14.q)=0 v(xone14.qb)={vdd}
.ic v(xzero15.q)={vdd} v(xzero15.qb)=0 v(xone15.q)=0 v(xone15.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
tran 10p $&tstop 0 20p
wrdata column.txt v(vdd) v(pchb) v(wl) v(sae) v(bl_zero) v(blb_zero) v(bl_one) v(blb_one)
rusage totalcputime
.endc
.end
