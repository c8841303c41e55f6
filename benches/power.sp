VESTA-RETAIN power with alternating writes and reads at 10 MHz
.include $ROOT/spice/vesta_retain.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/rowdec.spice
.include $ROOT/spice/array.spice
.option klu bypass=1 trtol=3 num_threads=1 method=gear

* SEQUENCE
.include $ROOT/benches/stimulus_power.inc
.include $ROOT/spice/preload_checker.inc

* IDLE START
* The run starts from these values with uic. The rail starts charged, so the preloaded cells keep
* their state, and the cycle flop starts idle, so no cycle runs before the first edge.
.ic v(xmacro.vdda)={vdd} v(xmacro.xctrl.act)=0 v(xmacro.xctrl.xactive.m1)=0 v(xmacro.xctrl.xactive.m2)={vdd} v(xmacro.xctrl.xactive.s1)={vdd}

* MACRO
* The macro's twin with a supply port for each block, each fed by its own source at VDD, so that
* every block's current is taken from its own branch. The header's source feeds the array rail.
vheader vdd 0 {vdd}
vcontrol vdd_control 0 {vdd}
vdecoder vdd_decoder 0 {vdd}
vprecharge vdd_precharge 0 {vdd}
vcolumns vdd_columns 0 {vdd}
vstress stress 0 0
vref vref 0 0
xmacro clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 stress vref
+ vdd vdd_control vdd_decoder vdd_precharge vdd_columns 0 vesta_retain_blocks

* OUTPUT LOADS
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

.control
save v(vdd) i(vheader) i(vcontrol) i(vdecoder) i(vprecharge) i(vcolumns)
tran 0.1n $&tstop 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(vdd) i(vheader) i(vcontrol) i(vdecoder) i(vprecharge) i(vcolumns)
rusage totalcputime
.endc

* PRELOAD CHECK
.include $ROOT/spice/preload_check.inc
.end
