VESTA-RETAIN bitcell write within the shortest WWLEN pulse
.option num_threads=1

* WRITE PULSES
* The shortest WWLEN pulse that the pattern runs may give at the corner, 50% to 50%, in ns. The
* rows state it (pulse), above the slowest flip over 30 samples at their corners.
.param minimum_pulse={pulse * 1n}
.param edge=0.3n
.param preset_pulse=10n
.param recover=20n
.param lead=5n
.param capture=12n
.param precharge_delay=6n
.param first_start={preset_pulse + recover}
.param second_start={first_start + minimum_pulse + edge + recover}
.csparam tstop={second_start + minimum_pulse + edge + recover}

* CELL
* The preset write is already under way at the operating point, which leaves the cell a single
* solution.
xcell bl blb wl wwl vdda 0 bitcell
vdda vdda 0 {vdd}

* ROW PATH
* The enabled low lines pulse together through the row's own NAND2 and driver. Each wordline carries the
* gates of fifteen more cells (22 fF on WL, 45 fF on WWL) and its extracted wire (26.4 fF on WL7,
* 21.1 fF on WWL7), the couplings between them grounded as in the macro benches.
venable enable 0 pwl(0 {vdd} {preset_pulse} {vdd} {preset_pulse + edge} 0
+ {first_start} 0 {first_start + edge} {vdd} {first_start + minimum_pulse} {vdd} {first_start + minimum_pulse + edge} 0
+ {second_start} 0 {second_start + edge} {vdd} {second_start + minimum_pulse} {vdd} {second_start + minimum_pulse + edge} 0)
xwordgate enable vdda wlb vdda 0 nand2
xworddriver wlb wl vdda 0 wldrv
xwritegate enable vdda wwlb vdda 0 nand2
xwritedriver wwlb wwl vdda 0 wldrv
cwl wl 0 48.4f
cwwl wwl 0 66.1f

* COLUMN
* The column's own write driver and precharge on 40 fF of bitline. The driver's flop takes D at
* CLOCK 12 ns ahead of WWLEN, since its clock-to-output takes several ns at sf 0 C. WE rises 5 ns
* ahead of WWLEN, fewer than the gates from WE to WWLEN in the control, and falls with it, as both
* follow ACTD2. The driver therefore lets go of both bitlines
* while the wordlines are still falling. The precharge returns once they are low.
* The preset writes zero into QB, the first pulse zero into Q and the second zero into QB again.
xwrite clock data we bl blb vdda 0 wdrv
xprecharge bl blb pchb vdda precharge
cbl bl 0 40f
cblb blb 0 40f
vwe we 0 pwl(0 {vdd} {preset_pulse} {vdd} {preset_pulse + edge} 0
+ {first_start - lead} 0 {first_start - lead + edge} {vdd} {first_start + minimum_pulse} {vdd} {first_start + minimum_pulse + edge} 0
+ {second_start - lead} 0 {second_start - lead + edge} {vdd} {second_start + minimum_pulse} {vdd} {second_start + minimum_pulse + edge} 0)
vpchb pchb 0 pwl(0 {vdd} {preset_pulse + precharge_delay} {vdd} {preset_pulse + precharge_delay + edge} 0
+ {first_start - lead - edge} 0 {first_start - lead} {vdd}
+ {first_start + minimum_pulse + precharge_delay} {vdd} {first_start + minimum_pulse + precharge_delay + edge} 0
+ {second_start - lead - edge} 0 {second_start - lead} {vdd}
+ {second_start + minimum_pulse + precharge_delay} {vdd} {second_start + minimum_pulse + precharge_delay + edge} 0)
vdata data 0 pwl(0 {vdd} {first_start - capture - 4n} {vdd} {first_start - capture - 4n + edge} 0
+ {second_start - capture - 4n} 0 {second_start - capture - 4n + edge} {vdd})
vclock clock 0 pwl(0 0 {first_start - capture} 0 {first_start - capture + edge} {vdd} {first_start} {vdd} {first_start + edge} 0
+ {second_start - capture} 0 {second_start - capture + edge} {vdd} {second_start} {vdd} {second_start + edge} 0)

* PRESET DATA
* The driver's flop holds a one at the operating point, as the preset needs.
.nodeset v(xwrite.s1)=0 v(xwrite.data)={vdd}

* A 250 ps largest step moved the slowest flip by 0.3% against 100 ps and saves a fifth of the run.
.control
set wr_singlescale
set wr_vecnames
tran 10p $&tstop 0 250p
wrdata pulses v(enable) v(bl) v(blb) v(xcell.q) v(xcell.qb) v(vdda)
rusage totalcputime
.endc
.end
