VESTA-RETAIN stress entry, hold, accesses and exit
.include $ROOT/spice/vesta_retain.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/rowdec.spice
.include $ROOT/spice/array.spice
.option klu bypass=1 trtol=1 num_threads=1

* SEQUENCE
.include $ROOT/benches/stimulus_stress.inc
.include $ROOT/spice/preload_checker.inc

* IDLE START
* The run starts from these values with uic. The rail starts charged, so the preloaded cells keep
* their state, and the cycle flop starts idle, so no cycle runs before the first edge.
.ic v(xmacro.vdda)={vdd} v(xmacro.xctrl.act)=0 v(xmacro.xctrl.xactive.m1)=0 v(xmacro.xctrl.xactive.m2)={vdd} v(xmacro.xctrl.xactive.s1)={vdd}

* MACRO
vvdd vdd 0 {vdd}
vref vref_source 0 {vdd - 0.15}
rref vref_source vref 1k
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
save v(vdd) v(clk) v(variant) v(xmacro.vdda) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xmacro.xarray.xr0c0.q) v(xmacro.xarray.xr0c0.qb) v(xmacro.xarray.xr0c1.q) v(xmacro.xarray.xr0c1.qb) v(xmacro.xarray.xr0c2.q) v(xmacro.xarray.xr0c2.qb) v(xmacro.xarray.xr0c3.q) v(xmacro.xarray.xr0c3.qb) v(xmacro.xarray.xr0c4.q) v(xmacro.xarray.xr0c4.qb) v(xmacro.xarray.xr0c5.q) v(xmacro.xarray.xr0c5.qb) v(xmacro.xarray.xr0c6.q) v(xmacro.xarray.xr0c6.qb) v(xmacro.xarray.xr0c7.q) v(xmacro.xarray.xr0c7.qb) v(xmacro.xarray.xr0c8.q) v(xmacro.xarray.xr0c8.qb) v(xmacro.xarray.xr0c9.q) v(xmacro.xarray.xr0c9.qb) v(xmacro.xarray.xr0c10.q) v(xmacro.xarray.xr0c10.qb) v(xmacro.xarray.xr0c11.q) v(xmacro.xarray.xr0c11.qb) v(xmacro.xarray.xr0c12.q) v(xmacro.xarray.xr0c12.qb) v(xmacro.xarray.xr0c13.q) v(xmacro.xarray.xr0c13.qb) v(xmacro.xarray.xr0c14.q) v(xmacro.xarray.xr0c14.qb) v(xmacro.xarray.xr0c15.q) v(xmacro.xarray.xr0c15.qb)
save v(xmacro.xarray.xr1c0.q) v(xmacro.xarray.xr1c0.qb) v(xmacro.xarray.xr1c1.q) v(xmacro.xarray.xr1c1.qb) v(xmacro.xarray.xr1c2.q) v(xmacro.xarray.xr1c2.qb) v(xmacro.xarray.xr1c3.q) v(xmacro.xarray.xr1c3.qb) v(xmacro.xarray.xr1c4.q) v(xmacro.xarray.xr1c4.qb) v(xmacro.xarray.xr1c5.q) v(xmacro.xarray.xr1c5.qb) v(xmacro.xarray.xr1c6.q) v(xmacro.xarray.xr1c6.qb) v(xmacro.xarray.xr1c7.q) v(xmacro.xarray.xr1c7.qb) v(xmacro.xarray.xr1c8.q) v(xmacro.xarray.xr1c8.qb) v(xmacro.xarray.xr1c9.q) v(xmacro.xarray.xr1c9.qb) v(xmacro.xarray.xr1c10.q) v(xmacro.xarray.xr1c10.qb) v(xmacro.xarray.xr1c11.q) v(xmacro.xarray.xr1c11.qb) v(xmacro.xarray.xr1c12.q) v(xmacro.xarray.xr1c12.qb) v(xmacro.xarray.xr1c13.q) v(xmacro.xarray.xr1c13.qb) v(xmacro.xarray.xr1c14.q) v(xmacro.xarray.xr1c14.qb) v(xmacro.xarray.xr1c15.q) v(xmacro.xarray.xr1c15.qb)
save v(xmacro.xarray.xr2c0.q) v(xmacro.xarray.xr2c0.qb) v(xmacro.xarray.xr2c1.q) v(xmacro.xarray.xr2c1.qb) v(xmacro.xarray.xr2c2.q) v(xmacro.xarray.xr2c2.qb) v(xmacro.xarray.xr2c3.q) v(xmacro.xarray.xr2c3.qb) v(xmacro.xarray.xr2c4.q) v(xmacro.xarray.xr2c4.qb) v(xmacro.xarray.xr2c5.q) v(xmacro.xarray.xr2c5.qb) v(xmacro.xarray.xr2c6.q) v(xmacro.xarray.xr2c6.qb) v(xmacro.xarray.xr2c7.q) v(xmacro.xarray.xr2c7.qb) v(xmacro.xarray.xr2c8.q) v(xmacro.xarray.xr2c8.qb) v(xmacro.xarray.xr2c9.q) v(xmacro.xarray.xr2c9.qb) v(xmacro.xarray.xr2c10.q) v(xmacro.xarray.xr2c10.qb) v(xmacro.xarray.xr2c11.q) v(xmacro.xarray.xr2c11.qb) v(xmacro.xarray.xr2c12.q) v(xmacro.xarray.xr2c12.qb) v(xmacro.xarray.xr2c13.q) v(xmacro.xarray.xr2c13.qb) v(xmacro.xarray.xr2c14.q) v(xmacro.xarray.xr2c14.qb) v(xmacro.xarray.xr2c15.q) v(xmacro.xarray.xr2c15.qb)
save v(xmacro.xarray.xr3c0.q) v(xmacro.xarray.xr3c0.qb) v(xmacro.xarray.xr3c1.q) v(xmacro.xarray.xr3c1.qb) v(xmacro.xarray.xr3c2.q) v(xmacro.xarray.xr3c2.qb) v(xmacro.xarray.xr3c3.q) v(xmacro.xarray.xr3c3.qb) v(xmacro.xarray.xr3c4.q) v(xmacro.xarray.xr3c4.qb) v(xmacro.xarray.xr3c5.q) v(xmacro.xarray.xr3c5.qb) v(xmacro.xarray.xr3c6.q) v(xmacro.xarray.xr3c6.qb) v(xmacro.xarray.xr3c7.q) v(xmacro.xarray.xr3c7.qb) v(xmacro.xarray.xr3c8.q) v(xmacro.xarray.xr3c8.qb) v(xmacro.xarray.xr3c9.q) v(xmacro.xarray.xr3c9.qb) v(xmacro.xarray.xr3c10.q) v(xmacro.xarray.xr3c10.qb) v(xmacro.xarray.xr3c11.q) v(xmacro.xarray.xr3c11.qb) v(xmacro.xarray.xr3c12.q) v(xmacro.xarray.xr3c12.qb) v(xmacro.xarray.xr3c13.q) v(xmacro.xarray.xr3c13.qb) v(xmacro.xarray.xr3c14.q) v(xmacro.xarray.xr3c14.qb) v(xmacro.xarray.xr3c15.q) v(xmacro.xarray.xr3c15.qb)
save v(xmacro.xarray.xr4c0.q) v(xmacro.xarray.xr4c0.qb) v(xmacro.xarray.xr4c1.q) v(xmacro.xarray.xr4c1.qb) v(xmacro.xarray.xr4c2.q) v(xmacro.xarray.xr4c2.qb) v(xmacro.xarray.xr4c3.q) v(xmacro.xarray.xr4c3.qb) v(xmacro.xarray.xr4c4.q) v(xmacro.xarray.xr4c4.qb) v(xmacro.xarray.xr4c5.q) v(xmacro.xarray.xr4c5.qb) v(xmacro.xarray.xr4c6.q) v(xmacro.xarray.xr4c6.qb) v(xmacro.xarray.xr4c7.q) v(xmacro.xarray.xr4c7.qb) v(xmacro.xarray.xr4c8.q) v(xmacro.xarray.xr4c8.qb) v(xmacro.xarray.xr4c9.q) v(xmacro.xarray.xr4c9.qb) v(xmacro.xarray.xr4c10.q) v(xmacro.xarray.xr4c10.qb) v(xmacro.xarray.xr4c11.q) v(xmacro.xarray.xr4c11.qb) v(xmacro.xarray.xr4c12.q) v(xmacro.xarray.xr4c12.qb) v(xmacro.xarray.xr4c13.q) v(xmacro.xarray.xr4c13.qb) v(xmacro.xarray.xr4c14.q) v(xmacro.xarray.xr4c14.qb) v(xmacro.xarray.xr4c15.q) v(xmacro.xarray.xr4c15.qb)
save v(xmacro.xarray.xr5c0.q) v(xmacro.xarray.xr5c0.qb) v(xmacro.xarray.xr5c1.q) v(xmacro.xarray.xr5c1.qb) v(xmacro.xarray.xr5c2.q) v(xmacro.xarray.xr5c2.qb) v(xmacro.xarray.xr5c3.q) v(xmacro.xarray.xr5c3.qb) v(xmacro.xarray.xr5c4.q) v(xmacro.xarray.xr5c4.qb) v(xmacro.xarray.xr5c5.q) v(xmacro.xarray.xr5c5.qb) v(xmacro.xarray.xr5c6.q) v(xmacro.xarray.xr5c6.qb) v(xmacro.xarray.xr5c7.q) v(xmacro.xarray.xr5c7.qb) v(xmacro.xarray.xr5c8.q) v(xmacro.xarray.xr5c8.qb) v(xmacro.xarray.xr5c9.q) v(xmacro.xarray.xr5c9.qb) v(xmacro.xarray.xr5c10.q) v(xmacro.xarray.xr5c10.qb) v(xmacro.xarray.xr5c11.q) v(xmacro.xarray.xr5c11.qb) v(xmacro.xarray.xr5c12.q) v(xmacro.xarray.xr5c12.qb) v(xmacro.xarray.xr5c13.q) v(xmacro.xarray.xr5c13.qb) v(xmacro.xarray.xr5c14.q) v(xmacro.xarray.xr5c14.qb) v(xmacro.xarray.xr5c15.q) v(xmacro.xarray.xr5c15.qb)
save v(xmacro.xarray.xr6c0.q) v(xmacro.xarray.xr6c0.qb) v(xmacro.xarray.xr6c1.q) v(xmacro.xarray.xr6c1.qb) v(xmacro.xarray.xr6c2.q) v(xmacro.xarray.xr6c2.qb) v(xmacro.xarray.xr6c3.q) v(xmacro.xarray.xr6c3.qb) v(xmacro.xarray.xr6c4.q) v(xmacro.xarray.xr6c4.qb) v(xmacro.xarray.xr6c5.q) v(xmacro.xarray.xr6c5.qb) v(xmacro.xarray.xr6c6.q) v(xmacro.xarray.xr6c6.qb) v(xmacro.xarray.xr6c7.q) v(xmacro.xarray.xr6c7.qb) v(xmacro.xarray.xr6c8.q) v(xmacro.xarray.xr6c8.qb) v(xmacro.xarray.xr6c9.q) v(xmacro.xarray.xr6c9.qb) v(xmacro.xarray.xr6c10.q) v(xmacro.xarray.xr6c10.qb) v(xmacro.xarray.xr6c11.q) v(xmacro.xarray.xr6c11.qb) v(xmacro.xarray.xr6c12.q) v(xmacro.xarray.xr6c12.qb) v(xmacro.xarray.xr6c13.q) v(xmacro.xarray.xr6c13.qb) v(xmacro.xarray.xr6c14.q) v(xmacro.xarray.xr6c14.qb) v(xmacro.xarray.xr6c15.q) v(xmacro.xarray.xr6c15.qb)
save v(xmacro.xarray.xr7c0.q) v(xmacro.xarray.xr7c0.qb) v(xmacro.xarray.xr7c1.q) v(xmacro.xarray.xr7c1.qb) v(xmacro.xarray.xr7c2.q) v(xmacro.xarray.xr7c2.qb) v(xmacro.xarray.xr7c3.q) v(xmacro.xarray.xr7c3.qb) v(xmacro.xarray.xr7c4.q) v(xmacro.xarray.xr7c4.qb) v(xmacro.xarray.xr7c5.q) v(xmacro.xarray.xr7c5.qb) v(xmacro.xarray.xr7c6.q) v(xmacro.xarray.xr7c6.qb) v(xmacro.xarray.xr7c7.q) v(xmacro.xarray.xr7c7.qb) v(xmacro.xarray.xr7c8.q) v(xmacro.xarray.xr7c8.qb) v(xmacro.xarray.xr7c9.q) v(xmacro.xarray.xr7c9.qb) v(xmacro.xarray.xr7c10.q) v(xmacro.xarray.xr7c10.qb) v(xmacro.xarray.xr7c11.q) v(xmacro.xarray.xr7c11.qb) v(xmacro.xarray.xr7c12.q) v(xmacro.xarray.xr7c12.qb) v(xmacro.xarray.xr7c13.q) v(xmacro.xarray.xr7c13.qb) v(xmacro.xarray.xr7c14.q) v(xmacro.xarray.xr7c14.qb) v(xmacro.xarray.xr7c15.q) v(xmacro.xarray.xr7c15.qb)
save v(xmacro.xarray.xr8c0.q) v(xmacro.xarray.xr8c0.qb) v(xmacro.xarray.xr8c1.q) v(xmacro.xarray.xr8c1.qb) v(xmacro.xarray.xr8c2.q) v(xmacro.xarray.xr8c2.qb) v(xmacro.xarray.xr8c3.q) v(xmacro.xarray.xr8c3.qb) v(xmacro.xarray.xr8c4.q) v(xmacro.xarray.xr8c4.qb) v(xmacro.xarray.xr8c5.q) v(xmacro.xarray.xr8c5.qb) v(xmacro.xarray.xr8c6.q) v(xmacro.xarray.xr8c6.qb) v(xmacro.xarray.xr8c7.q) v(xmacro.xarray.xr8c7.qb) v(xmacro.xarray.xr8c8.q) v(xmacro.xarray.xr8c8.qb) v(xmacro.xarray.xr8c9.q) v(xmacro.xarray.xr8c9.qb) v(xmacro.xarray.xr8c10.q) v(xmacro.xarray.xr8c10.qb) v(xmacro.xarray.xr8c11.q) v(xmacro.xarray.xr8c11.qb) v(xmacro.xarray.xr8c12.q) v(xmacro.xarray.xr8c12.qb) v(xmacro.xarray.xr8c13.q) v(xmacro.xarray.xr8c13.qb) v(xmacro.xarray.xr8c14.q) v(xmacro.xarray.xr8c14.qb) v(xmacro.xarray.xr8c15.q) v(xmacro.xarray.xr8c15.qb)
save v(xmacro.xarray.xr9c0.q) v(xmacro.xarray.xr9c0.qb) v(xmacro.xarray.xr9c1.q) v(xmacro.xarray.xr9c1.qb) v(xmacro.xarray.xr9c2.q) v(xmacro.xarray.xr9c2.qb) v(xmacro.xarray.xr9c3.q) v(xmacro.xarray.xr9c3.qb) v(xmacro.xarray.xr9c4.q) v(xmacro.xarray.xr9c4.qb) v(xmacro.xarray.xr9c5.q) v(xmacro.xarray.xr9c5.qb) v(xmacro.xarray.xr9c6.q) v(xmacro.xarray.xr9c6.qb) v(xmacro.xarray.xr9c7.q) v(xmacro.xarray.xr9c7.qb) v(xmacro.xarray.xr9c8.q) v(xmacro.xarray.xr9c8.qb) v(xmacro.xarray.xr9c9.q) v(xmacro.xarray.xr9c9.qb) v(xmacro.xarray.xr9c10.q) v(xmacro.xarray.xr9c10.qb) v(xmacro.xarray.xr9c11.q) v(xmacro.xarray.xr9c11.qb) v(xmacro.xarray.xr9c12.q) v(xmacro.xarray.xr9c12.qb) v(xmacro.xarray.xr9c13.q) v(xmacro.xarray.xr9c13.qb) v(xmacro.xarray.xr9c14.q) v(xmacro.xarray.xr9c14.qb) v(xmacro.xarray.xr9c15.q) v(xmacro.xarray.xr9c15.qb)
save v(xmacro.xarray.xr10c0.q) v(xmacro.xarray.xr10c0.qb) v(xmacro.xarray.xr10c1.q) v(xmacro.xarray.xr10c1.qb) v(xmacro.xarray.xr10c2.q) v(xmacro.xarray.xr10c2.qb) v(xmacro.xarray.xr10c3.q) v(xmacro.xarray.xr10c3.qb) v(xmacro.xarray.xr10c4.q) v(xmacro.xarray.xr10c4.qb) v(xmacro.xarray.xr10c5.q) v(xmacro.xarray.xr10c5.qb) v(xmacro.xarray.xr10c6.q) v(xmacro.xarray.xr10c6.qb) v(xmacro.xarray.xr10c7.q) v(xmacro.xarray.xr10c7.qb) v(xmacro.xarray.xr10c8.q) v(xmacro.xarray.xr10c8.qb) v(xmacro.xarray.xr10c9.q) v(xmacro.xarray.xr10c9.qb) v(xmacro.xarray.xr10c10.q) v(xmacro.xarray.xr10c10.qb) v(xmacro.xarray.xr10c11.q) v(xmacro.xarray.xr10c11.qb) v(xmacro.xarray.xr10c12.q) v(xmacro.xarray.xr10c12.qb) v(xmacro.xarray.xr10c13.q) v(xmacro.xarray.xr10c13.qb) v(xmacro.xarray.xr10c14.q) v(xmacro.xarray.xr10c14.qb) v(xmacro.xarray.xr10c15.q) v(xmacro.xarray.xr10c15.qb)
save v(xmacro.xarray.xr11c0.q) v(xmacro.xarray.xr11c0.qb) v(xmacro.xarray.xr11c1.q) v(xmacro.xarray.xr11c1.qb) v(xmacro.xarray.xr11c2.q) v(xmacro.xarray.xr11c2.qb) v(xmacro.xarray.xr11c3.q) v(xmacro.xarray.xr11c3.qb) v(xmacro.xarray.xr11c4.q) v(xmacro.xarray.xr11c4.qb) v(xmacro.xarray.xr11c5.q) v(xmacro.xarray.xr11c5.qb) v(xmacro.xarray.xr11c6.q) v(xmacro.xarray.xr11c6.qb) v(xmacro.xarray.xr11c7.q) v(xmacro.xarray.xr11c7.qb) v(xmacro.xarray.xr11c8.q) v(xmacro.xarray.xr11c8.qb) v(xmacro.xarray.xr11c9.q) v(xmacro.xarray.xr11c9.qb) v(xmacro.xarray.xr11c10.q) v(xmacro.xarray.xr11c10.qb) v(xmacro.xarray.xr11c11.q) v(xmacro.xarray.xr11c11.qb) v(xmacro.xarray.xr11c12.q) v(xmacro.xarray.xr11c12.qb) v(xmacro.xarray.xr11c13.q) v(xmacro.xarray.xr11c13.qb) v(xmacro.xarray.xr11c14.q) v(xmacro.xarray.xr11c14.qb) v(xmacro.xarray.xr11c15.q) v(xmacro.xarray.xr11c15.qb)
save v(xmacro.xarray.xr12c0.q) v(xmacro.xarray.xr12c0.qb) v(xmacro.xarray.xr12c1.q) v(xmacro.xarray.xr12c1.qb) v(xmacro.xarray.xr12c2.q) v(xmacro.xarray.xr12c2.qb) v(xmacro.xarray.xr12c3.q) v(xmacro.xarray.xr12c3.qb) v(xmacro.xarray.xr12c4.q) v(xmacro.xarray.xr12c4.qb) v(xmacro.xarray.xr12c5.q) v(xmacro.xarray.xr12c5.qb) v(xmacro.xarray.xr12c6.q) v(xmacro.xarray.xr12c6.qb) v(xmacro.xarray.xr12c7.q) v(xmacro.xarray.xr12c7.qb) v(xmacro.xarray.xr12c8.q) v(xmacro.xarray.xr12c8.qb) v(xmacro.xarray.xr12c9.q) v(xmacro.xarray.xr12c9.qb) v(xmacro.xarray.xr12c10.q) v(xmacro.xarray.xr12c10.qb) v(xmacro.xarray.xr12c11.q) v(xmacro.xarray.xr12c11.qb) v(xmacro.xarray.xr12c12.q) v(xmacro.xarray.xr12c12.qb) v(xmacro.xarray.xr12c13.q) v(xmacro.xarray.xr12c13.qb) v(xmacro.xarray.xr12c14.q) v(xmacro.xarray.xr12c14.qb) v(xmacro.xarray.xr12c15.q) v(xmacro.xarray.xr12c15.qb)
save v(xmacro.xarray.xr13c0.q) v(xmacro.xarray.xr13c0.qb) v(xmacro.xarray.xr13c1.q) v(xmacro.xarray.xr13c1.qb) v(xmacro.xarray.xr13c2.q) v(xmacro.xarray.xr13c2.qb) v(xmacro.xarray.xr13c3.q) v(xmacro.xarray.xr13c3.qb) v(xmacro.xarray.xr13c4.q) v(xmacro.xarray.xr13c4.qb) v(xmacro.xarray.xr13c5.q) v(xmacro.xarray.xr13c5.qb) v(xmacro.xarray.xr13c6.q) v(xmacro.xarray.xr13c6.qb) v(xmacro.xarray.xr13c7.q) v(xmacro.xarray.xr13c7.qb) v(xmacro.xarray.xr13c8.q) v(xmacro.xarray.xr13c8.qb) v(xmacro.xarray.xr13c9.q) v(xmacro.xarray.xr13c9.qb) v(xmacro.xarray.xr13c10.q) v(xmacro.xarray.xr13c10.qb) v(xmacro.xarray.xr13c11.q) v(xmacro.xarray.xr13c11.qb) v(xmacro.xarray.xr13c12.q) v(xmacro.xarray.xr13c12.qb) v(xmacro.xarray.xr13c13.q) v(xmacro.xarray.xr13c13.qb) v(xmacro.xarray.xr13c14.q) v(xmacro.xarray.xr13c14.qb) v(xmacro.xarray.xr13c15.q) v(xmacro.xarray.xr13c15.qb)
save v(xmacro.xarray.xr14c0.q) v(xmacro.xarray.xr14c0.qb) v(xmacro.xarray.xr14c1.q) v(xmacro.xarray.xr14c1.qb) v(xmacro.xarray.xr14c2.q) v(xmacro.xarray.xr14c2.qb) v(xmacro.xarray.xr14c3.q) v(xmacro.xarray.xr14c3.qb) v(xmacro.xarray.xr14c4.q) v(xmacro.xarray.xr14c4.qb) v(xmacro.xarray.xr14c5.q) v(xmacro.xarray.xr14c5.qb) v(xmacro.xarray.xr14c6.q) v(xmacro.xarray.xr14c6.qb) v(xmacro.xarray.xr14c7.q) v(xmacro.xarray.xr14c7.qb) v(xmacro.xarray.xr14c8.q) v(xmacro.xarray.xr14c8.qb) v(xmacro.xarray.xr14c9.q) v(xmacro.xarray.xr14c9.qb) v(xmacro.xarray.xr14c10.q) v(xmacro.xarray.xr14c10.qb) v(xmacro.xarray.xr14c11.q) v(xmacro.xarray.xr14c11.qb) v(xmacro.xarray.xr14c12.q) v(xmacro.xarray.xr14c12.qb) v(xmacro.xarray.xr14c13.q) v(xmacro.xarray.xr14c13.qb) v(xmacro.xarray.xr14c14.q) v(xmacro.xarray.xr14c14.qb) v(xmacro.xarray.xr14c15.q) v(xmacro.xarray.xr14c15.qb)
save v(xmacro.xarray.xr15c0.q) v(xmacro.xarray.xr15c0.qb) v(xmacro.xarray.xr15c1.q) v(xmacro.xarray.xr15c1.qb) v(xmacro.xarray.xr15c2.q) v(xmacro.xarray.xr15c2.qb) v(xmacro.xarray.xr15c3.q) v(xmacro.xarray.xr15c3.qb) v(xmacro.xarray.xr15c4.q) v(xmacro.xarray.xr15c4.qb) v(xmacro.xarray.xr15c5.q) v(xmacro.xarray.xr15c5.qb) v(xmacro.xarray.xr15c6.q) v(xmacro.xarray.xr15c6.qb) v(xmacro.xarray.xr15c7.q) v(xmacro.xarray.xr15c7.qb) v(xmacro.xarray.xr15c8.q) v(xmacro.xarray.xr15c8.qb) v(xmacro.xarray.xr15c9.q) v(xmacro.xarray.xr15c9.qb) v(xmacro.xarray.xr15c10.q) v(xmacro.xarray.xr15c10.qb) v(xmacro.xarray.xr15c11.q) v(xmacro.xarray.xr15c11.qb) v(xmacro.xarray.xr15c12.q) v(xmacro.xarray.xr15c12.qb) v(xmacro.xarray.xr15c13.q) v(xmacro.xarray.xr15c13.qb) v(xmacro.xarray.xr15c14.q) v(xmacro.xarray.xr15c14.qb) v(xmacro.xarray.xr15c15.q) v(xmacro.xarray.xr15c15.qb)
tran 0.1n $&tstop 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(vdd) v(clk) v(variant) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata rails.txt v(vdd) v(xmacro.vdda)

* STORED NODES AT THE END
let last = length(time) - 1
echo "node voltage" > cells.txt
foreach node xmacro.xarray.xr0c0.q xmacro.xarray.xr0c0.qb xmacro.xarray.xr0c1.q xmacro.xarray.xr0c1.qb xmacro.xarray.xr0c2.q xmacro.xarray.xr0c2.qb xmacro.xarray.xr0c3.q xmacro.xarray.xr0c3.qb xmacro.xarray.xr0c4.q xmacro.xarray.xr0c4.qb xmacro.xarray.xr0c5.q xmacro.xarray.xr0c5.qb xmacro.xarray.xr0c6.q xmacro.xarray.xr0c6.qb xmacro.xarray.xr0c7.q xmacro.xarray.xr0c7.qb xmacro.xarray.xr0c8.q xmacro.xarray.xr0c8.qb xmacro.xarray.xr0c9.q xmacro.xarray.xr0c9.qb xmacro.xarray.xr0c10.q xmacro.xarray.xr0c10.qb xmacro.xarray.xr0c11.q xmacro.xarray.xr0c11.qb xmacro.xarray.xr0c12.q xmacro.xarray.xr0c12.qb xmacro.xarray.xr0c13.q xmacro.xarray.xr0c13.qb xmacro.xarray.xr0c14.q xmacro.xarray.xr0c14.qb xmacro.xarray.xr0c15.q xmacro.xarray.xr0c15.qb xmacro.xarray.xr1c0.q xmacro.xarray.xr1c0.qb xmacro.xarray.xr1c1.q xmacro.xarray.xr1c1.qb xmacro.xarray.xr1c2.q xmacro.xarray.xr1c2.qb xmacro.xarray.xr1c3.q xmacro.xarray.xr1c3.qb xmacro.xarray.xr1c4.q xmacro.xarray.xr1c4.qb xmacro.xarray.xr1c5.q xmacro.xarray.xr1c5.qb xmacro.xarray.xr1c6.q xmacro.xarray.xr1c6.qb xmacro.xarray.xr1c7.q xmacro.xarray.xr1c7.qb xmacro.xarray.xr1c8.q xmacro.xarray.xr1c8.qb xmacro.xarray.xr1c9.q xmacro.xarray.xr1c9.qb xmacro.xarray.xr1c10.q xmacro.xarray.xr1c10.qb xmacro.xarray.xr1c11.q xmacro.xarray.xr1c11.qb xmacro.xarray.xr1c12.q xmacro.xarray.xr1c12.qb xmacro.xarray.xr1c13.q xmacro.xarray.xr1c13.qb xmacro.xarray.xr1c14.q xmacro.xarray.xr1c14.qb xmacro.xarray.xr1c15.q xmacro.xarray.xr1c15.qb xmacro.xarray.xr2c0.q xmacro.xarray.xr2c0.qb xmacro.xarray.xr2c1.q xmacro.xarray.xr2c1.qb xmacro.xarray.xr2c2.q xmacro.xarray.xr2c2.qb xmacro.xarray.xr2c3.q xmacro.xarray.xr2c3.qb xmacro.xarray.xr2c4.q xmacro.xarray.xr2c4.qb xmacro.xarray.xr2c5.q xmacro.xarray.xr2c5.qb xmacro.xarray.xr2c6.q xmacro.xarray.xr2c6.qb xmacro.xarray.xr2c7.q xmacro.xarray.xr2c7.qb xmacro.xarray.xr2c8.q xmacro.xarray.xr2c8.qb xmacro.xarray.xr2c9.q xmacro.xarray.xr2c9.qb xmacro.xarray.xr2c10.q xmacro.xarray.xr2c10.qb xmacro.xarray.xr2c11.q xmacro.xarray.xr2c11.qb xmacro.xarray.xr2c12.q xmacro.xarray.xr2c12.qb xmacro.xarray.xr2c13.q xmacro.xarray.xr2c13.qb xmacro.xarray.xr2c14.q xmacro.xarray.xr2c14.qb xmacro.xarray.xr2c15.q xmacro.xarray.xr2c15.qb xmacro.xarray.xr3c0.q xmacro.xarray.xr3c0.qb xmacro.xarray.xr3c1.q xmacro.xarray.xr3c1.qb xmacro.xarray.xr3c2.q xmacro.xarray.xr3c2.qb xmacro.xarray.xr3c3.q xmacro.xarray.xr3c3.qb xmacro.xarray.xr3c4.q xmacro.xarray.xr3c4.qb xmacro.xarray.xr3c5.q xmacro.xarray.xr3c5.qb xmacro.xarray.xr3c6.q xmacro.xarray.xr3c6.qb xmacro.xarray.xr3c7.q xmacro.xarray.xr3c7.qb xmacro.xarray.xr3c8.q xmacro.xarray.xr3c8.qb xmacro.xarray.xr3c9.q xmacro.xarray.xr3c9.qb xmacro.xarray.xr3c10.q xmacro.xarray.xr3c10.qb xmacro.xarray.xr3c11.q xmacro.xarray.xr3c11.qb xmacro.xarray.xr3c12.q xmacro.xarray.xr3c12.qb xmacro.xarray.xr3c13.q xmacro.xarray.xr3c13.qb xmacro.xarray.xr3c14.q xmacro.xarray.xr3c14.qb xmacro.xarray.xr3c15.q xmacro.xarray.xr3c15.qb xmacro.xarray.xr4c0.q xmacro.xarray.xr4c0.qb xmacro.xarray.xr4c1.q xmacro.xarray.xr4c1.qb xmacro.xarray.xr4c2.q xmacro.xarray.xr4c2.qb xmacro.xarray.xr4c3.q xmacro.xarray.xr4c3.qb xmacro.xarray.xr4c4.q xmacro.xarray.xr4c4.qb xmacro.xarray.xr4c5.q xmacro.xarray.xr4c5.qb xmacro.xarray.xr4c6.q xmacro.xarray.xr4c6.qb xmacro.xarray.xr4c7.q xmacro.xarray.xr4c7.qb xmacro.xarray.xr4c8.q xmacro.xarray.xr4c8.qb xmacro.xarray.xr4c9.q xmacro.xarray.xr4c9.qb xmacro.xarray.xr4c10.q xmacro.xarray.xr4c10.qb xmacro.xarray.xr4c11.q xmacro.xarray.xr4c11.qb xmacro.xarray.xr4c12.q xmacro.xarray.xr4c12.qb xmacro.xarray.xr4c13.q xmacro.xarray.xr4c13.qb xmacro.xarray.xr4c14.q xmacro.xarray.xr4c14.qb xmacro.xarray.xr4c15.q xmacro.xarray.xr4c15.qb xmacro.xarray.xr5c0.q xmacro.xarray.xr5c0.qb xmacro.xarray.xr5c1.q xmacro.xarray.xr5c1.qb xmacro.xarray.xr5c2.q xmacro.xarray.xr5c2.qb xmacro.xarray.xr5c3.q xmacro.xarray.xr5c3.qb xmacro.xarray.xr5c4.q xmacro.xarray.xr5c4.qb xmacro.xarray.xr5c5.q xmacro.xarray.xr5c5.qb xmacro.xarray.xr5c6.q xmacro.xarray.xr5c6.qb xmacro.xarray.xr5c7.q xmacro.xarray.xr5c7.qb xmacro.xarray.xr5c8.q xmacro.xarray.xr5c8.qb xmacro.xarray.xr5c9.q xmacro.xarray.xr5c9.qb xmacro.xarray.xr5c10.q xmacro.xarray.xr5c10.qb xmacro.xarray.xr5c11.q xmacro.xarray.xr5c11.qb xmacro.xarray.xr5c12.q xmacro.xarray.xr5c12.qb xmacro.xarray.xr5c13.q xmacro.xarray.xr5c13.qb xmacro.xarray.xr5c14.q xmacro.xarray.xr5c14.qb xmacro.xarray.xr5c15.q xmacro.xarray.xr5c15.qb xmacro.xarray.xr6c0.q xmacro.xarray.xr6c0.qb xmacro.xarray.xr6c1.q xmacro.xarray.xr6c1.qb xmacro.xarray.xr6c2.q xmacro.xarray.xr6c2.qb xmacro.xarray.xr6c3.q xmacro.xarray.xr6c3.qb xmacro.xarray.xr6c4.q xmacro.xarray.xr6c4.qb xmacro.xarray.xr6c5.q xmacro.xarray.xr6c5.qb xmacro.xarray.xr6c6.q xmacro.xarray.xr6c6.qb xmacro.xarray.xr6c7.q xmacro.xarray.xr6c7.qb xmacro.xarray.xr6c8.q xmacro.xarray.xr6c8.qb xmacro.xarray.xr6c9.q xmacro.xarray.xr6c9.qb xmacro.xarray.xr6c10.q xmacro.xarray.xr6c10.qb xmacro.xarray.xr6c11.q xmacro.xarray.xr6c11.qb xmacro.xarray.xr6c12.q xmacro.xarray.xr6c12.qb xmacro.xarray.xr6c13.q xmacro.xarray.xr6c13.qb xmacro.xarray.xr6c14.q xmacro.xarray.xr6c14.qb xmacro.xarray.xr6c15.q xmacro.xarray.xr6c15.qb xmacro.xarray.xr7c0.q xmacro.xarray.xr7c0.qb xmacro.xarray.xr7c1.q xmacro.xarray.xr7c1.qb xmacro.xarray.xr7c2.q xmacro.xarray.xr7c2.qb xmacro.xarray.xr7c3.q xmacro.xarray.xr7c3.qb xmacro.xarray.xr7c4.q xmacro.xarray.xr7c4.qb xmacro.xarray.xr7c5.q xmacro.xarray.xr7c5.qb xmacro.xarray.xr7c6.q xmacro.xarray.xr7c6.qb xmacro.xarray.xr7c7.q xmacro.xarray.xr7c7.qb xmacro.xarray.xr7c8.q xmacro.xarray.xr7c8.qb xmacro.xarray.xr7c9.q xmacro.xarray.xr7c9.qb xmacro.xarray.xr7c10.q xmacro.xarray.xr7c10.qb xmacro.xarray.xr7c11.q xmacro.xarray.xr7c11.qb xmacro.xarray.xr7c12.q xmacro.xarray.xr7c12.qb xmacro.xarray.xr7c13.q xmacro.xarray.xr7c13.qb xmacro.xarray.xr7c14.q xmacro.xarray.xr7c14.qb xmacro.xarray.xr7c15.q xmacro.xarray.xr7c15.qb xmacro.xarray.xr8c0.q xmacro.xarray.xr8c0.qb xmacro.xarray.xr8c1.q xmacro.xarray.xr8c1.qb xmacro.xarray.xr8c2.q xmacro.xarray.xr8c2.qb xmacro.xarray.xr8c3.q xmacro.xarray.xr8c3.qb xmacro.xarray.xr8c4.q xmacro.xarray.xr8c4.qb xmacro.xarray.xr8c5.q xmacro.xarray.xr8c5.qb xmacro.xarray.xr8c6.q xmacro.xarray.xr8c6.qb xmacro.xarray.xr8c7.q xmacro.xarray.xr8c7.qb xmacro.xarray.xr8c8.q xmacro.xarray.xr8c8.qb xmacro.xarray.xr8c9.q xmacro.xarray.xr8c9.qb xmacro.xarray.xr8c10.q xmacro.xarray.xr8c10.qb xmacro.xarray.xr8c11.q xmacro.xarray.xr8c11.qb xmacro.xarray.xr8c12.q xmacro.xarray.xr8c12.qb xmacro.xarray.xr8c13.q xmacro.xarray.xr8c13.qb xmacro.xarray.xr8c14.q xmacro.xarray.xr8c14.qb xmacro.xarray.xr8c15.q xmacro.xarray.xr8c15.qb xmacro.xarray.xr9c0.q xmacro.xarray.xr9c0.qb xmacro.xarray.xr9c1.q xmacro.xarray.xr9c1.qb xmacro.xarray.xr9c2.q xmacro.xarray.xr9c2.qb xmacro.xarray.xr9c3.q xmacro.xarray.xr9c3.qb xmacro.xarray.xr9c4.q xmacro.xarray.xr9c4.qb xmacro.xarray.xr9c5.q xmacro.xarray.xr9c5.qb xmacro.xarray.xr9c6.q xmacro.xarray.xr9c6.qb xmacro.xarray.xr9c7.q xmacro.xarray.xr9c7.qb xmacro.xarray.xr9c8.q xmacro.xarray.xr9c8.qb xmacro.xarray.xr9c9.q xmacro.xarray.xr9c9.qb xmacro.xarray.xr9c10.q xmacro.xarray.xr9c10.qb xmacro.xarray.xr9c11.q xmacro.xarray.xr9c11.qb xmacro.xarray.xr9c12.q xmacro.xarray.xr9c12.qb xmacro.xarray.xr9c13.q xmacro.xarray.xr9c13.qb xmacro.xarray.xr9c14.q xmacro.xarray.xr9c14.qb xmacro.xarray.xr9c15.q xmacro.xarray.xr9c15.qb xmacro.xarray.xr10c0.q xmacro.xarray.xr10c0.qb xmacro.xarray.xr10c1.q xmacro.xarray.xr10c1.qb xmacro.xarray.xr10c2.q xmacro.xarray.xr10c2.qb xmacro.xarray.xr10c3.q xmacro.xarray.xr10c3.qb xmacro.xarray.xr10c4.q xmacro.xarray.xr10c4.qb xmacro.xarray.xr10c5.q xmacro.xarray.xr10c5.qb xmacro.xarray.xr10c6.q xmacro.xarray.xr10c6.qb xmacro.xarray.xr10c7.q xmacro.xarray.xr10c7.qb xmacro.xarray.xr10c8.q xmacro.xarray.xr10c8.qb xmacro.xarray.xr10c9.q xmacro.xarray.xr10c9.qb xmacro.xarray.xr10c10.q xmacro.xarray.xr10c10.qb xmacro.xarray.xr10c11.q xmacro.xarray.xr10c11.qb xmacro.xarray.xr10c12.q xmacro.xarray.xr10c12.qb xmacro.xarray.xr10c13.q xmacro.xarray.xr10c13.qb xmacro.xarray.xr10c14.q xmacro.xarray.xr10c14.qb xmacro.xarray.xr10c15.q xmacro.xarray.xr10c15.qb xmacro.xarray.xr11c0.q xmacro.xarray.xr11c0.qb xmacro.xarray.xr11c1.q xmacro.xarray.xr11c1.qb xmacro.xarray.xr11c2.q xmacro.xarray.xr11c2.qb xmacro.xarray.xr11c3.q xmacro.xarray.xr11c3.qb xmacro.xarray.xr11c4.q xmacro.xarray.xr11c4.qb xmacro.xarray.xr11c5.q xmacro.xarray.xr11c5.qb xmacro.xarray.xr11c6.q xmacro.xarray.xr11c6.qb xmacro.xarray.xr11c7.q xmacro.xarray.xr11c7.qb xmacro.xarray.xr11c8.q xmacro.xarray.xr11c8.qb xmacro.xarray.xr11c9.q xmacro.xarray.xr11c9.qb xmacro.xarray.xr11c10.q xmacro.xarray.xr11c10.qb xmacro.xarray.xr11c11.q xmacro.xarray.xr11c11.qb xmacro.xarray.xr11c12.q xmacro.xarray.xr11c12.qb xmacro.xarray.xr11c13.q xmacro.xarray.xr11c13.qb xmacro.xarray.xr11c14.q xmacro.xarray.xr11c14.qb xmacro.xarray.xr11c15.q xmacro.xarray.xr11c15.qb xmacro.xarray.xr12c0.q xmacro.xarray.xr12c0.qb xmacro.xarray.xr12c1.q xmacro.xarray.xr12c1.qb xmacro.xarray.xr12c2.q xmacro.xarray.xr12c2.qb xmacro.xarray.xr12c3.q xmacro.xarray.xr12c3.qb xmacro.xarray.xr12c4.q xmacro.xarray.xr12c4.qb xmacro.xarray.xr12c5.q xmacro.xarray.xr12c5.qb xmacro.xarray.xr12c6.q xmacro.xarray.xr12c6.qb xmacro.xarray.xr12c7.q xmacro.xarray.xr12c7.qb xmacro.xarray.xr12c8.q xmacro.xarray.xr12c8.qb xmacro.xarray.xr12c9.q xmacro.xarray.xr12c9.qb xmacro.xarray.xr12c10.q xmacro.xarray.xr12c10.qb xmacro.xarray.xr12c11.q xmacro.xarray.xr12c11.qb xmacro.xarray.xr12c12.q xmacro.xarray.xr12c12.qb xmacro.xarray.xr12c13.q xmacro.xarray.xr12c13.qb xmacro.xarray.xr12c14.q xmacro.xarray.xr12c14.qb xmacro.xarray.xr12c15.q xmacro.xarray.xr12c15.qb xmacro.xarray.xr13c0.q xmacro.xarray.xr13c0.qb xmacro.xarray.xr13c1.q xmacro.xarray.xr13c1.qb xmacro.xarray.xr13c2.q xmacro.xarray.xr13c2.qb xmacro.xarray.xr13c3.q xmacro.xarray.xr13c3.qb xmacro.xarray.xr13c4.q xmacro.xarray.xr13c4.qb xmacro.xarray.xr13c5.q xmacro.xarray.xr13c5.qb xmacro.xarray.xr13c6.q xmacro.xarray.xr13c6.qb xmacro.xarray.xr13c7.q xmacro.xarray.xr13c7.qb xmacro.xarray.xr13c8.q xmacro.xarray.xr13c8.qb xmacro.xarray.xr13c9.q xmacro.xarray.xr13c9.qb xmacro.xarray.xr13c10.q xmacro.xarray.xr13c10.qb xmacro.xarray.xr13c11.q xmacro.xarray.xr13c11.qb xmacro.xarray.xr13c12.q xmacro.xarray.xr13c12.qb xmacro.xarray.xr13c13.q xmacro.xarray.xr13c13.qb xmacro.xarray.xr13c14.q xmacro.xarray.xr13c14.qb xmacro.xarray.xr13c15.q xmacro.xarray.xr13c15.qb xmacro.xarray.xr14c0.q xmacro.xarray.xr14c0.qb xmacro.xarray.xr14c1.q xmacro.xarray.xr14c1.qb xmacro.xarray.xr14c2.q xmacro.xarray.xr14c2.qb xmacro.xarray.xr14c3.q xmacro.xarray.xr14c3.qb xmacro.xarray.xr14c4.q xmacro.xarray.xr14c4.qb xmacro.xarray.xr14c5.q xmacro.xarray.xr14c5.qb xmacro.xarray.xr14c6.q xmacro.xarray.xr14c6.qb xmacro.xarray.xr14c7.q xmacro.xarray.xr14c7.qb xmacro.xarray.xr14c8.q xmacro.xarray.xr14c8.qb xmacro.xarray.xr14c9.q xmacro.xarray.xr14c9.qb xmacro.xarray.xr14c10.q xmacro.xarray.xr14c10.qb xmacro.xarray.xr14c11.q xmacro.xarray.xr14c11.qb xmacro.xarray.xr14c12.q xmacro.xarray.xr14c12.qb xmacro.xarray.xr14c13.q xmacro.xarray.xr14c13.qb xmacro.xarray.xr14c14.q xmacro.xarray.xr14c14.qb xmacro.xarray.xr14c15.q xmacro.xarray.xr14c15.qb xmacro.xarray.xr15c0.q xmacro.xarray.xr15c0.qb xmacro.xarray.xr15c1.q xmacro.xarray.xr15c1.qb xmacro.xarray.xr15c2.q xmacro.xarray.xr15c2.qb xmacro.xarray.xr15c3.q xmacro.xarray.xr15c3.qb xmacro.xarray.xr15c4.q xmacro.xarray.xr15c4.qb xmacro.xarray.xr15c5.q xmacro.xarray.xr15c5.qb xmacro.xarray.xr15c6.q xmacro.xarray.xr15c6.qb xmacro.xarray.xr15c7.q xmacro.xarray.xr15c7.qb xmacro.xarray.xr15c8.q xmacro.xarray.xr15c8.qb xmacro.xarray.xr15c9.q xmacro.xarray.xr15c9.qb xmacro.xarray.xr15c10.q xmacro.xarray.xr15c10.qb xmacro.xarray.xr15c11.q xmacro.xarray.xr15c11.qb xmacro.xarray.xr15c12.q xmacro.xarray.xr15c12.qb xmacro.xarray.xr15c13.q xmacro.xarray.xr15c13.qb xmacro.xarray.xr15c14.q xmacro.xarray.xr15c14.qb xmacro.xarray.xr15c15.q xmacro.xarray.xr15c15.qb
  let stored = v($node)[last]
  echo "$node $&stored" >> cells.txt
end
.endc
.end
