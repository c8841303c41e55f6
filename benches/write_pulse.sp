VESTA-RETAIN bitcell write within the shortest WWLEN pulse
.option num_threads=1

* WRITE PULSES
* The shortest WWLEN pulse that the pattern runs may give at the corner, 50% to 50%, in ns. The
* rows state it (pulse), about twice the slowest flip over 30 samples at their corners.
.param minimum_pulse={pulse * 1n}
.param edge=0.3n
.param preset_pulse=10n
.param recover=20n
.param release=6n
.param lead=2n
.param first_start={preset_pulse + recover}
.param second_start={first_start + minimum_pulse + edge + recover}
.csparam tstop={second_start + minimum_pulse + edge + recover}

* CELL
* The preset write is already under way at the operating point, which leaves the cell a single
* solution and needs no nodeset.
xcell bl blb wl wwl vdda 0 bitcell
vdda vdda 0 {vdd}

* ROW PATH
* WLEN and WWLEN pulse together through the row's own NAND3 and driver, with the gates of
* fifteen more cells and 12 fF of wire on each wordline.
venable enable 0 pwl(0 {vdd} {preset_pulse} {vdd} {preset_pulse + edge} 0
+ {first_start} 0 {first_start + edge} {vdd} {first_start + minimum_pulse} {vdd} {first_start + minimum_pulse + edge} 0
+ {second_start} 0 {second_start + edge} {vdd} {second_start + minimum_pulse} {vdd} {second_start + minimum_pulse + edge} 0)
xwordgate enable vdda vdda wlb vdda 0 nand3
xworddriver wlb wl vdda 0 wldrv
xwritegate enable vdda vdda wwlb vdda 0 nand3
xwritedriver wwlb wwl vdda 0 wldrv
cwl wl 0 34f
cwwl wwl 0 57f

* WRITE DRIVERS
* The write driver's output stage, 6 um pfet and 2 um nfet, on 40 fF of bitline. Both bitlines
* are high between pulses, as the precharge leaves them, and one is pulled low just before WWLEN
* rises. They are released only when the wordlines are low again, which takes about 5 ns at
* sf 0 C. The preset writes zero into QB, the first pulse zero into Q and the second zero into
* QB again.
vbl_low bl_low 0 pwl(0 0 {first_start - lead} 0 {first_start - lead + edge} {vdd}
+ {first_start + minimum_pulse + edge + release} {vdd} {first_start + minimum_pulse + 2 * edge + release} 0)
vblb_low blb_low 0 pwl(0 {vdd} {preset_pulse + edge + release} {vdd} {preset_pulse + 2 * edge + release} 0
+ {second_start - lead} 0 {second_start - lead + edge} {vdd})
xblp bl bl_low vdda vdda sky130_fd_pr__pfet_01v8 l=0.18 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xbln bl bl_low 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xblbp blb blb_low vdda vdda sky130_fd_pr__pfet_01v8 l=0.18 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xblbn blb blb_low 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
cbl bl 0 40f
cblb blb 0 40f

.control
set wr_singlescale
set wr_vecnames
tran 10p $&tstop 0 100p
wrdata pulses v(enable) v(bl) v(blb) v(xcell.q) v(xcell.qb) v(vdda)
rusage totalcputime
.endc
.end
