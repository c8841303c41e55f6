VESTA-RETAIN least cycle over a falling list of periods, and overrun at a period under it
.include $ROOT/spice/vesta_retain.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/rowdec.spice
.include $ROOT/spice/array.spice
.option klu bypass=1 trtol=3 num_threads=1

* STEP
* The largest step is 5 ns, which only the idle part of a cycle reaches. Every pin edge is a
* breakpoint, after which ngspice starts again from a tenth of its last step, so the steps stay
* fine around the clock edges, and the truncation error keeps them fine through the access.

* SEQUENCE
* Thirteen rows are each written and read back once, at periods that fall to a few steps under the
* least cycle stated at the supply. An overrun segment at a shorter period then writes all sixteen
* rows and reads each between the writes. Each supply has its own plan (scripts/sequence.py).
.include $ROOT/benches/stimulus_cycle.inc
.include $ROOT/spice/preload_checker.inc

* IDLE START
* The run starts from these values with uic. The rail starts charged, so the preloaded cells keep
* their state, and the cycle flop starts idle, so no cycle runs before the first edge.
.ic v(xmacro.vdda)={vdd} v(xmacro.xctrl.act)=0 v(xmacro.xctrl.xactive.m1)=0 v(xmacro.xctrl.xactive.m2)={vdd} v(xmacro.xctrl.xactive.s1)={vdd}

* MACRO
vvdd vdd 0 {vdd}
vstress stress 0 0
vref vref 0 0
xmacro clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 stress vref vdd 0 vesta_retain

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
save v(vdd) v(clk) v(variant) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.wwlen) v(xmacro.xctrl.act)
tran 0.1n $&tstop 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(vdd) v(clk) v(variant) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata wwlen.txt v(xmacro.wwlen)
wrdata act.txt v(xmacro.xctrl.act)
rusage totalcputime
.endc

* PRELOAD CHECK
.include $ROOT/spice/preload_check.inc
.end
