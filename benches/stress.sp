VESTA-RETAIN stress entry, hold, accesses and exit
.include $ROOT/spice/vesta_retain.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/rowdec.spice
.include $ROOT/spice/array.spice
.option klu bypass=1 trtol=3 num_threads=1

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
save v(xmacro.xarray.xr0c0_q) v(xmacro.xarray.xr0c0_qb) v(xmacro.xarray.xr0c1_q) v(xmacro.xarray.xr0c1_qb) v(xmacro.xarray.xr0c2_q) v(xmacro.xarray.xr0c2_qb) v(xmacro.xarray.xr0c3_q) v(xmacro.xarray.xr0c3_qb) v(xmacro.xarray.xr0c4_q) v(xmacro.xarray.xr0c4_qb) v(xmacro.xarray.xr0c5_q) v(xmacro.xarray.xr0c5_qb) v(xmacro.xarray.xr0c6_q) v(xmacro.xarray.xr0c6_qb) v(xmacro.xarray.xr0c7_q) v(xmacro.xarray.xr0c7_qb) v(xmacro.xarray.xr0c8_q) v(xmacro.xarray.xr0c8_qb) v(xmacro.xarray.xr0c9_q) v(xmacro.xarray.xr0c9_qb) v(xmacro.xarray.xr0c10_q) v(xmacro.xarray.xr0c10_qb) v(xmacro.xarray.xr0c11_q) v(xmacro.xarray.xr0c11_qb) v(xmacro.xarray.xr0c12_q) v(xmacro.xarray.xr0c12_qb) v(xmacro.xarray.xr0c13_q) v(xmacro.xarray.xr0c13_qb) v(xmacro.xarray.xr0c14_q) v(xmacro.xarray.xr0c14_qb) v(xmacro.xarray.xr0c15_q) v(xmacro.xarray.xr0c15_qb)
save v(xmacro.xarray.xr1c0_q) v(xmacro.xarray.xr1c0_qb) v(xmacro.xarray.xr1c1_q) v(xmacro.xarray.xr1c1_qb) v(xmacro.xarray.xr1c2_q) v(xmacro.xarray.xr1c2_qb) v(xmacro.xarray.xr1c3_q) v(xmacro.xarray.xr1c3_qb) v(xmacro.xarray.xr1c4_q) v(xmacro.xarray.xr1c4_qb) v(xmacro.xarray.xr1c5_q) v(xmacro.xarray.xr1c5_qb) v(xmacro.xarray.xr1c6_q) v(xmacro.xarray.xr1c6_qb) v(xmacro.xarray.xr1c7_q) v(xmacro.xarray.xr1c7_qb) v(xmacro.xarray.xr1c8_q) v(xmacro.xarray.xr1c8_qb) v(xmacro.xarray.xr1c9_q) v(xmacro.xarray.xr1c9_qb) v(xmacro.xarray.xr1c10_q) v(xmacro.xarray.xr1c10_qb) v(xmacro.xarray.xr1c11_q) v(xmacro.xarray.xr1c11_qb) v(xmacro.xarray.xr1c12_q) v(xmacro.xarray.xr1c12_qb) v(xmacro.xarray.xr1c13_q) v(xmacro.xarray.xr1c13_qb) v(xmacro.xarray.xr1c14_q) v(xmacro.xarray.xr1c14_qb) v(xmacro.xarray.xr1c15_q) v(xmacro.xarray.xr1c15_qb)
save v(xmacro.xarray.xr2c0_q) v(xmacro.xarray.xr2c0_qb) v(xmacro.xarray.xr2c1_q) v(xmacro.xarray.xr2c1_qb) v(xmacro.xarray.xr2c2_q) v(xmacro.xarray.xr2c2_qb) v(xmacro.xarray.xr2c3_q) v(xmacro.xarray.xr2c3_qb) v(xmacro.xarray.xr2c4_q) v(xmacro.xarray.xr2c4_qb) v(xmacro.xarray.xr2c5_q) v(xmacro.xarray.xr2c5_qb) v(xmacro.xarray.xr2c6_q) v(xmacro.xarray.xr2c6_qb) v(xmacro.xarray.xr2c7_q) v(xmacro.xarray.xr2c7_qb) v(xmacro.xarray.xr2c8_q) v(xmacro.xarray.xr2c8_qb) v(xmacro.xarray.xr2c9_q) v(xmacro.xarray.xr2c9_qb) v(xmacro.xarray.xr2c10_q) v(xmacro.xarray.xr2c10_qb) v(xmacro.xarray.xr2c11_q) v(xmacro.xarray.xr2c11_qb) v(xmacro.xarray.xr2c12_q) v(xmacro.xarray.xr2c12_qb) v(xmacro.xarray.xr2c13_q) v(xmacro.xarray.xr2c13_qb) v(xmacro.xarray.xr2c14_q) v(xmacro.xarray.xr2c14_qb) v(xmacro.xarray.xr2c15_q) v(xmacro.xarray.xr2c15_qb)
save v(xmacro.xarray.xr3c0_q) v(xmacro.xarray.xr3c0_qb) v(xmacro.xarray.xr3c1_q) v(xmacro.xarray.xr3c1_qb) v(xmacro.xarray.xr3c2_q) v(xmacro.xarray.xr3c2_qb) v(xmacro.xarray.xr3c3_q) v(xmacro.xarray.xr3c3_qb) v(xmacro.xarray.xr3c4_q) v(xmacro.xarray.xr3c4_qb) v(xmacro.xarray.xr3c5_q) v(xmacro.xarray.xr3c5_qb) v(xmacro.xarray.xr3c6_q) v(xmacro.xarray.xr3c6_qb) v(xmacro.xarray.xr3c7_q) v(xmacro.xarray.xr3c7_qb) v(xmacro.xarray.xr3c8_q) v(xmacro.xarray.xr3c8_qb) v(xmacro.xarray.xr3c9_q) v(xmacro.xarray.xr3c9_qb) v(xmacro.xarray.xr3c10_q) v(xmacro.xarray.xr3c10_qb) v(xmacro.xarray.xr3c11_q) v(xmacro.xarray.xr3c11_qb) v(xmacro.xarray.xr3c12_q) v(xmacro.xarray.xr3c12_qb) v(xmacro.xarray.xr3c13_q) v(xmacro.xarray.xr3c13_qb) v(xmacro.xarray.xr3c14_q) v(xmacro.xarray.xr3c14_qb) v(xmacro.xarray.xr3c15_q) v(xmacro.xarray.xr3c15_qb)
save v(xmacro.xarray.xr4c0_q) v(xmacro.xarray.xr4c0_qb) v(xmacro.xarray.xr4c1_q) v(xmacro.xarray.xr4c1_qb) v(xmacro.xarray.xr4c2_q) v(xmacro.xarray.xr4c2_qb) v(xmacro.xarray.xr4c3_q) v(xmacro.xarray.xr4c3_qb) v(xmacro.xarray.xr4c4_q) v(xmacro.xarray.xr4c4_qb) v(xmacro.xarray.xr4c5_q) v(xmacro.xarray.xr4c5_qb) v(xmacro.xarray.xr4c6_q) v(xmacro.xarray.xr4c6_qb) v(xmacro.xarray.xr4c7_q) v(xmacro.xarray.xr4c7_qb) v(xmacro.xarray.xr4c8_q) v(xmacro.xarray.xr4c8_qb) v(xmacro.xarray.xr4c9_q) v(xmacro.xarray.xr4c9_qb) v(xmacro.xarray.xr4c10_q) v(xmacro.xarray.xr4c10_qb) v(xmacro.xarray.xr4c11_q) v(xmacro.xarray.xr4c11_qb) v(xmacro.xarray.xr4c12_q) v(xmacro.xarray.xr4c12_qb) v(xmacro.xarray.xr4c13_q) v(xmacro.xarray.xr4c13_qb) v(xmacro.xarray.xr4c14_q) v(xmacro.xarray.xr4c14_qb) v(xmacro.xarray.xr4c15_q) v(xmacro.xarray.xr4c15_qb)
save v(xmacro.xarray.xr5c0_q) v(xmacro.xarray.xr5c0_qb) v(xmacro.xarray.xr5c1_q) v(xmacro.xarray.xr5c1_qb) v(xmacro.xarray.xr5c2_q) v(xmacro.xarray.xr5c2_qb) v(xmacro.xarray.xr5c3_q) v(xmacro.xarray.xr5c3_qb) v(xmacro.xarray.xr5c4_q) v(xmacro.xarray.xr5c4_qb) v(xmacro.xarray.xr5c5_q) v(xmacro.xarray.xr5c5_qb) v(xmacro.xarray.xr5c6_q) v(xmacro.xarray.xr5c6_qb) v(xmacro.xarray.xr5c7_q) v(xmacro.xarray.xr5c7_qb) v(xmacro.xarray.xr5c8_q) v(xmacro.xarray.xr5c8_qb) v(xmacro.xarray.xr5c9_q) v(xmacro.xarray.xr5c9_qb) v(xmacro.xarray.xr5c10_q) v(xmacro.xarray.xr5c10_qb) v(xmacro.xarray.xr5c11_q) v(xmacro.xarray.xr5c11_qb) v(xmacro.xarray.xr5c12_q) v(xmacro.xarray.xr5c12_qb) v(xmacro.xarray.xr5c13_q) v(xmacro.xarray.xr5c13_qb) v(xmacro.xarray.xr5c14_q) v(xmacro.xarray.xr5c14_qb) v(xmacro.xarray.xr5c15_q) v(xmacro.xarray.xr5c15_qb)
save v(xmacro.xarray.xr6c0_q) v(xmacro.xarray.xr6c0_qb) v(xmacro.xarray.xr6c1_q) v(xmacro.xarray.xr6c1_qb) v(xmacro.xarray.xr6c2_q) v(xmacro.xarray.xr6c2_qb) v(xmacro.xarray.xr6c3_q) v(xmacro.xarray.xr6c3_qb) v(xmacro.xarray.xr6c4_q) v(xmacro.xarray.xr6c4_qb) v(xmacro.xarray.xr6c5_q) v(xmacro.xarray.xr6c5_qb) v(xmacro.xarray.xr6c6_q) v(xmacro.xarray.xr6c6_qb) v(xmacro.xarray.xr6c7_q) v(xmacro.xarray.xr6c7_qb) v(xmacro.xarray.xr6c8_q) v(xmacro.xarray.xr6c8_qb) v(xmacro.xarray.xr6c9_q) v(xmacro.xarray.xr6c9_qb) v(xmacro.xarray.xr6c10_q) v(xmacro.xarray.xr6c10_qb) v(xmacro.xarray.xr6c11_q) v(xmacro.xarray.xr6c11_qb) v(xmacro.xarray.xr6c12_q) v(xmacro.xarray.xr6c12_qb) v(xmacro.xarray.xr6c13_q) v(xmacro.xarray.xr6c13_qb) v(xmacro.xarray.xr6c14_q) v(xmacro.xarray.xr6c14_qb) v(xmacro.xarray.xr6c15_q) v(xmacro.xarray.xr6c15_qb)
save v(xmacro.xarray.xr7c0_q) v(xmacro.xarray.xr7c0_qb) v(xmacro.xarray.xr7c1_q) v(xmacro.xarray.xr7c1_qb) v(xmacro.xarray.xr7c2_q) v(xmacro.xarray.xr7c2_qb) v(xmacro.xarray.xr7c3_q) v(xmacro.xarray.xr7c3_qb) v(xmacro.xarray.xr7c4_q) v(xmacro.xarray.xr7c4_qb) v(xmacro.xarray.xr7c5_q) v(xmacro.xarray.xr7c5_qb) v(xmacro.xarray.xr7c6_q) v(xmacro.xarray.xr7c6_qb) v(xmacro.xarray.xr7c7_q) v(xmacro.xarray.xr7c7_qb) v(xmacro.xarray.xr7c8_q) v(xmacro.xarray.xr7c8_qb) v(xmacro.xarray.xr7c9_q) v(xmacro.xarray.xr7c9_qb) v(xmacro.xarray.xr7c10_q) v(xmacro.xarray.xr7c10_qb) v(xmacro.xarray.xr7c11_q) v(xmacro.xarray.xr7c11_qb) v(xmacro.xarray.xr7c12_q) v(xmacro.xarray.xr7c12_qb) v(xmacro.xarray.xr7c13_q) v(xmacro.xarray.xr7c13_qb) v(xmacro.xarray.xr7c14_q) v(xmacro.xarray.xr7c14_qb) v(xmacro.xarray.xr7c15_q) v(xmacro.xarray.xr7c15_qb)
save v(xmacro.xarray.xr8c0_q) v(xmacro.xarray.xr8c0_qb) v(xmacro.xarray.xr8c1_q) v(xmacro.xarray.xr8c1_qb) v(xmacro.xarray.xr8c2_q) v(xmacro.xarray.xr8c2_qb) v(xmacro.xarray.xr8c3_q) v(xmacro.xarray.xr8c3_qb) v(xmacro.xarray.xr8c4_q) v(xmacro.xarray.xr8c4_qb) v(xmacro.xarray.xr8c5_q) v(xmacro.xarray.xr8c5_qb) v(xmacro.xarray.xr8c6_q) v(xmacro.xarray.xr8c6_qb) v(xmacro.xarray.xr8c7_q) v(xmacro.xarray.xr8c7_qb) v(xmacro.xarray.xr8c8_q) v(xmacro.xarray.xr8c8_qb) v(xmacro.xarray.xr8c9_q) v(xmacro.xarray.xr8c9_qb) v(xmacro.xarray.xr8c10_q) v(xmacro.xarray.xr8c10_qb) v(xmacro.xarray.xr8c11_q) v(xmacro.xarray.xr8c11_qb) v(xmacro.xarray.xr8c12_q) v(xmacro.xarray.xr8c12_qb) v(xmacro.xarray.xr8c13_q) v(xmacro.xarray.xr8c13_qb) v(xmacro.xarray.xr8c14_q) v(xmacro.xarray.xr8c14_qb) v(xmacro.xarray.xr8c15_q) v(xmacro.xarray.xr8c15_qb)
save v(xmacro.xarray.xr9c0_q) v(xmacro.xarray.xr9c0_qb) v(xmacro.xarray.xr9c1_q) v(xmacro.xarray.xr9c1_qb) v(xmacro.xarray.xr9c2_q) v(xmacro.xarray.xr9c2_qb) v(xmacro.xarray.xr9c3_q) v(xmacro.xarray.xr9c3_qb) v(xmacro.xarray.xr9c4_q) v(xmacro.xarray.xr9c4_qb) v(xmacro.xarray.xr9c5_q) v(xmacro.xarray.xr9c5_qb) v(xmacro.xarray.xr9c6_q) v(xmacro.xarray.xr9c6_qb) v(xmacro.xarray.xr9c7_q) v(xmacro.xarray.xr9c7_qb) v(xmacro.xarray.xr9c8_q) v(xmacro.xarray.xr9c8_qb) v(xmacro.xarray.xr9c9_q) v(xmacro.xarray.xr9c9_qb) v(xmacro.xarray.xr9c10_q) v(xmacro.xarray.xr9c10_qb) v(xmacro.xarray.xr9c11_q) v(xmacro.xarray.xr9c11_qb) v(xmacro.xarray.xr9c12_q) v(xmacro.xarray.xr9c12_qb) v(xmacro.xarray.xr9c13_q) v(xmacro.xarray.xr9c13_qb) v(xmacro.xarray.xr9c14_q) v(xmacro.xarray.xr9c14_qb) v(xmacro.xarray.xr9c15_q) v(xmacro.xarray.xr9c15_qb)
save v(xmacro.xarray.xr10c0_q) v(xmacro.xarray.xr10c0_qb) v(xmacro.xarray.xr10c1_q) v(xmacro.xarray.xr10c1_qb) v(xmacro.xarray.xr10c2_q) v(xmacro.xarray.xr10c2_qb) v(xmacro.xarray.xr10c3_q) v(xmacro.xarray.xr10c3_qb) v(xmacro.xarray.xr10c4_q) v(xmacro.xarray.xr10c4_qb) v(xmacro.xarray.xr10c5_q) v(xmacro.xarray.xr10c5_qb) v(xmacro.xarray.xr10c6_q) v(xmacro.xarray.xr10c6_qb) v(xmacro.xarray.xr10c7_q) v(xmacro.xarray.xr10c7_qb) v(xmacro.xarray.xr10c8_q) v(xmacro.xarray.xr10c8_qb) v(xmacro.xarray.xr10c9_q) v(xmacro.xarray.xr10c9_qb) v(xmacro.xarray.xr10c10_q) v(xmacro.xarray.xr10c10_qb) v(xmacro.xarray.xr10c11_q) v(xmacro.xarray.xr10c11_qb) v(xmacro.xarray.xr10c12_q) v(xmacro.xarray.xr10c12_qb) v(xmacro.xarray.xr10c13_q) v(xmacro.xarray.xr10c13_qb) v(xmacro.xarray.xr10c14_q) v(xmacro.xarray.xr10c14_qb) v(xmacro.xarray.xr10c15_q) v(xmacro.xarray.xr10c15_qb)
save v(xmacro.xarray.xr11c0_q) v(xmacro.xarray.xr11c0_qb) v(xmacro.xarray.xr11c1_q) v(xmacro.xarray.xr11c1_qb) v(xmacro.xarray.xr11c2_q) v(xmacro.xarray.xr11c2_qb) v(xmacro.xarray.xr11c3_q) v(xmacro.xarray.xr11c3_qb) v(xmacro.xarray.xr11c4_q) v(xmacro.xarray.xr11c4_qb) v(xmacro.xarray.xr11c5_q) v(xmacro.xarray.xr11c5_qb) v(xmacro.xarray.xr11c6_q) v(xmacro.xarray.xr11c6_qb) v(xmacro.xarray.xr11c7_q) v(xmacro.xarray.xr11c7_qb) v(xmacro.xarray.xr11c8_q) v(xmacro.xarray.xr11c8_qb) v(xmacro.xarray.xr11c9_q) v(xmacro.xarray.xr11c9_qb) v(xmacro.xarray.xr11c10_q) v(xmacro.xarray.xr11c10_qb) v(xmacro.xarray.xr11c11_q) v(xmacro.xarray.xr11c11_qb) v(xmacro.xarray.xr11c12_q) v(xmacro.xarray.xr11c12_qb) v(xmacro.xarray.xr11c13_q) v(xmacro.xarray.xr11c13_qb) v(xmacro.xarray.xr11c14_q) v(xmacro.xarray.xr11c14_qb) v(xmacro.xarray.xr11c15_q) v(xmacro.xarray.xr11c15_qb)
save v(xmacro.xarray.xr12c0_q) v(xmacro.xarray.xr12c0_qb) v(xmacro.xarray.xr12c1_q) v(xmacro.xarray.xr12c1_qb) v(xmacro.xarray.xr12c2_q) v(xmacro.xarray.xr12c2_qb) v(xmacro.xarray.xr12c3_q) v(xmacro.xarray.xr12c3_qb) v(xmacro.xarray.xr12c4_q) v(xmacro.xarray.xr12c4_qb) v(xmacro.xarray.xr12c5_q) v(xmacro.xarray.xr12c5_qb) v(xmacro.xarray.xr12c6_q) v(xmacro.xarray.xr12c6_qb) v(xmacro.xarray.xr12c7_q) v(xmacro.xarray.xr12c7_qb) v(xmacro.xarray.xr12c8_q) v(xmacro.xarray.xr12c8_qb) v(xmacro.xarray.xr12c9_q) v(xmacro.xarray.xr12c9_qb) v(xmacro.xarray.xr12c10_q) v(xmacro.xarray.xr12c10_qb) v(xmacro.xarray.xr12c11_q) v(xmacro.xarray.xr12c11_qb) v(xmacro.xarray.xr12c12_q) v(xmacro.xarray.xr12c12_qb) v(xmacro.xarray.xr12c13_q) v(xmacro.xarray.xr12c13_qb) v(xmacro.xarray.xr12c14_q) v(xmacro.xarray.xr12c14_qb) v(xmacro.xarray.xr12c15_q) v(xmacro.xarray.xr12c15_qb)
save v(xmacro.xarray.xr13c0_q) v(xmacro.xarray.xr13c0_qb) v(xmacro.xarray.xr13c1_q) v(xmacro.xarray.xr13c1_qb) v(xmacro.xarray.xr13c2_q) v(xmacro.xarray.xr13c2_qb) v(xmacro.xarray.xr13c3_q) v(xmacro.xarray.xr13c3_qb) v(xmacro.xarray.xr13c4_q) v(xmacro.xarray.xr13c4_qb) v(xmacro.xarray.xr13c5_q) v(xmacro.xarray.xr13c5_qb) v(xmacro.xarray.xr13c6_q) v(xmacro.xarray.xr13c6_qb) v(xmacro.xarray.xr13c7_q) v(xmacro.xarray.xr13c7_qb) v(xmacro.xarray.xr13c8_q) v(xmacro.xarray.xr13c8_qb) v(xmacro.xarray.xr13c9_q) v(xmacro.xarray.xr13c9_qb) v(xmacro.xarray.xr13c10_q) v(xmacro.xarray.xr13c10_qb) v(xmacro.xarray.xr13c11_q) v(xmacro.xarray.xr13c11_qb) v(xmacro.xarray.xr13c12_q) v(xmacro.xarray.xr13c12_qb) v(xmacro.xarray.xr13c13_q) v(xmacro.xarray.xr13c13_qb) v(xmacro.xarray.xr13c14_q) v(xmacro.xarray.xr13c14_qb) v(xmacro.xarray.xr13c15_q) v(xmacro.xarray.xr13c15_qb)
save v(xmacro.xarray.xr14c0_q) v(xmacro.xarray.xr14c0_qb) v(xmacro.xarray.xr14c1_q) v(xmacro.xarray.xr14c1_qb) v(xmacro.xarray.xr14c2_q) v(xmacro.xarray.xr14c2_qb) v(xmacro.xarray.xr14c3_q) v(xmacro.xarray.xr14c3_qb) v(xmacro.xarray.xr14c4_q) v(xmacro.xarray.xr14c4_qb) v(xmacro.xarray.xr14c5_q) v(xmacro.xarray.xr14c5_qb) v(xmacro.xarray.xr14c6_q) v(xmacro.xarray.xr14c6_qb) v(xmacro.xarray.xr14c7_q) v(xmacro.xarray.xr14c7_qb) v(xmacro.xarray.xr14c8_q) v(xmacro.xarray.xr14c8_qb) v(xmacro.xarray.xr14c9_q) v(xmacro.xarray.xr14c9_qb) v(xmacro.xarray.xr14c10_q) v(xmacro.xarray.xr14c10_qb) v(xmacro.xarray.xr14c11_q) v(xmacro.xarray.xr14c11_qb) v(xmacro.xarray.xr14c12_q) v(xmacro.xarray.xr14c12_qb) v(xmacro.xarray.xr14c13_q) v(xmacro.xarray.xr14c13_qb) v(xmacro.xarray.xr14c14_q) v(xmacro.xarray.xr14c14_qb) v(xmacro.xarray.xr14c15_q) v(xmacro.xarray.xr14c15_qb)
save v(xmacro.xarray.xr15c0_q) v(xmacro.xarray.xr15c0_qb) v(xmacro.xarray.xr15c1_q) v(xmacro.xarray.xr15c1_qb) v(xmacro.xarray.xr15c2_q) v(xmacro.xarray.xr15c2_qb) v(xmacro.xarray.xr15c3_q) v(xmacro.xarray.xr15c3_qb) v(xmacro.xarray.xr15c4_q) v(xmacro.xarray.xr15c4_qb) v(xmacro.xarray.xr15c5_q) v(xmacro.xarray.xr15c5_qb) v(xmacro.xarray.xr15c6_q) v(xmacro.xarray.xr15c6_qb) v(xmacro.xarray.xr15c7_q) v(xmacro.xarray.xr15c7_qb) v(xmacro.xarray.xr15c8_q) v(xmacro.xarray.xr15c8_qb) v(xmacro.xarray.xr15c9_q) v(xmacro.xarray.xr15c9_qb) v(xmacro.xarray.xr15c10_q) v(xmacro.xarray.xr15c10_qb) v(xmacro.xarray.xr15c11_q) v(xmacro.xarray.xr15c11_qb) v(xmacro.xarray.xr15c12_q) v(xmacro.xarray.xr15c12_qb) v(xmacro.xarray.xr15c13_q) v(xmacro.xarray.xr15c13_qb) v(xmacro.xarray.xr15c14_q) v(xmacro.xarray.xr15c14_qb) v(xmacro.xarray.xr15c15_q) v(xmacro.xarray.xr15c15_qb)
tran 0.1n $&tstop 0 25n uic
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(vdd) v(clk) v(variant) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata rails.txt v(vdd) v(xmacro.vdda)

* STORED NODES AT THE END
let last = length(time) - 1
echo "node voltage" > cells.txt
foreach node xmacro.xarray.xr0c0_q xmacro.xarray.xr0c0_qb xmacro.xarray.xr0c1_q xmacro.xarray.xr0c1_qb xmacro.xarray.xr0c2_q xmacro.xarray.xr0c2_qb xmacro.xarray.xr0c3_q xmacro.xarray.xr0c3_qb xmacro.xarray.xr0c4_q xmacro.xarray.xr0c4_qb xmacro.xarray.xr0c5_q xmacro.xarray.xr0c5_qb xmacro.xarray.xr0c6_q xmacro.xarray.xr0c6_qb xmacro.xarray.xr0c7_q xmacro.xarray.xr0c7_qb xmacro.xarray.xr0c8_q xmacro.xarray.xr0c8_qb xmacro.xarray.xr0c9_q xmacro.xarray.xr0c9_qb xmacro.xarray.xr0c10_q xmacro.xarray.xr0c10_qb xmacro.xarray.xr0c11_q xmacro.xarray.xr0c11_qb xmacro.xarray.xr0c12_q xmacro.xarray.xr0c12_qb xmacro.xarray.xr0c13_q xmacro.xarray.xr0c13_qb xmacro.xarray.xr0c14_q xmacro.xarray.xr0c14_qb xmacro.xarray.xr0c15_q xmacro.xarray.xr0c15_qb xmacro.xarray.xr1c0_q xmacro.xarray.xr1c0_qb xmacro.xarray.xr1c1_q xmacro.xarray.xr1c1_qb xmacro.xarray.xr1c2_q xmacro.xarray.xr1c2_qb xmacro.xarray.xr1c3_q xmacro.xarray.xr1c3_qb xmacro.xarray.xr1c4_q xmacro.xarray.xr1c4_qb xmacro.xarray.xr1c5_q xmacro.xarray.xr1c5_qb xmacro.xarray.xr1c6_q xmacro.xarray.xr1c6_qb xmacro.xarray.xr1c7_q xmacro.xarray.xr1c7_qb xmacro.xarray.xr1c8_q xmacro.xarray.xr1c8_qb xmacro.xarray.xr1c9_q xmacro.xarray.xr1c9_qb xmacro.xarray.xr1c10_q xmacro.xarray.xr1c10_qb xmacro.xarray.xr1c11_q xmacro.xarray.xr1c11_qb xmacro.xarray.xr1c12_q xmacro.xarray.xr1c12_qb xmacro.xarray.xr1c13_q xmacro.xarray.xr1c13_qb xmacro.xarray.xr1c14_q xmacro.xarray.xr1c14_qb xmacro.xarray.xr1c15_q xmacro.xarray.xr1c15_qb xmacro.xarray.xr2c0_q xmacro.xarray.xr2c0_qb xmacro.xarray.xr2c1_q xmacro.xarray.xr2c1_qb xmacro.xarray.xr2c2_q xmacro.xarray.xr2c2_qb xmacro.xarray.xr2c3_q xmacro.xarray.xr2c3_qb xmacro.xarray.xr2c4_q xmacro.xarray.xr2c4_qb xmacro.xarray.xr2c5_q xmacro.xarray.xr2c5_qb xmacro.xarray.xr2c6_q xmacro.xarray.xr2c6_qb xmacro.xarray.xr2c7_q xmacro.xarray.xr2c7_qb xmacro.xarray.xr2c8_q xmacro.xarray.xr2c8_qb xmacro.xarray.xr2c9_q xmacro.xarray.xr2c9_qb xmacro.xarray.xr2c10_q xmacro.xarray.xr2c10_qb xmacro.xarray.xr2c11_q xmacro.xarray.xr2c11_qb xmacro.xarray.xr2c12_q xmacro.xarray.xr2c12_qb xmacro.xarray.xr2c13_q xmacro.xarray.xr2c13_qb xmacro.xarray.xr2c14_q xmacro.xarray.xr2c14_qb xmacro.xarray.xr2c15_q xmacro.xarray.xr2c15_qb xmacro.xarray.xr3c0_q xmacro.xarray.xr3c0_qb xmacro.xarray.xr3c1_q xmacro.xarray.xr3c1_qb xmacro.xarray.xr3c2_q xmacro.xarray.xr3c2_qb xmacro.xarray.xr3c3_q xmacro.xarray.xr3c3_qb xmacro.xarray.xr3c4_q xmacro.xarray.xr3c4_qb xmacro.xarray.xr3c5_q xmacro.xarray.xr3c5_qb xmacro.xarray.xr3c6_q xmacro.xarray.xr3c6_qb xmacro.xarray.xr3c7_q xmacro.xarray.xr3c7_qb xmacro.xarray.xr3c8_q xmacro.xarray.xr3c8_qb xmacro.xarray.xr3c9_q xmacro.xarray.xr3c9_qb xmacro.xarray.xr3c10_q xmacro.xarray.xr3c10_qb xmacro.xarray.xr3c11_q xmacro.xarray.xr3c11_qb xmacro.xarray.xr3c12_q xmacro.xarray.xr3c12_qb xmacro.xarray.xr3c13_q xmacro.xarray.xr3c13_qb xmacro.xarray.xr3c14_q xmacro.xarray.xr3c14_qb xmacro.xarray.xr3c15_q xmacro.xarray.xr3c15_qb xmacro.xarray.xr4c0_q xmacro.xarray.xr4c0_qb xmacro.xarray.xr4c1_q xmacro.xarray.xr4c1_qb xmacro.xarray.xr4c2_q xmacro.xarray.xr4c2_qb xmacro.xarray.xr4c3_q xmacro.xarray.xr4c3_qb xmacro.xarray.xr4c4_q xmacro.xarray.xr4c4_qb xmacro.xarray.xr4c5_q xmacro.xarray.xr4c5_qb xmacro.xarray.xr4c6_q xmacro.xarray.xr4c6_qb xmacro.xarray.xr4c7_q xmacro.xarray.xr4c7_qb xmacro.xarray.xr4c8_q xmacro.xarray.xr4c8_qb xmacro.xarray.xr4c9_q xmacro.xarray.xr4c9_qb xmacro.xarray.xr4c10_q xmacro.xarray.xr4c10_qb xmacro.xarray.xr4c11_q xmacro.xarray.xr4c11_qb xmacro.xarray.xr4c12_q xmacro.xarray.xr4c12_qb xmacro.xarray.xr4c13_q xmacro.xarray.xr4c13_qb xmacro.xarray.xr4c14_q xmacro.xarray.xr4c14_qb xmacro.xarray.xr4c15_q xmacro.xarray.xr4c15_qb xmacro.xarray.xr5c0_q xmacro.xarray.xr5c0_qb xmacro.xarray.xr5c1_q xmacro.xarray.xr5c1_qb xmacro.xarray.xr5c2_q xmacro.xarray.xr5c2_qb xmacro.xarray.xr5c3_q xmacro.xarray.xr5c3_qb xmacro.xarray.xr5c4_q xmacro.xarray.xr5c4_qb xmacro.xarray.xr5c5_q xmacro.xarray.xr5c5_qb xmacro.xarray.xr5c6_q xmacro.xarray.xr5c6_qb xmacro.xarray.xr5c7_q xmacro.xarray.xr5c7_qb xmacro.xarray.xr5c8_q xmacro.xarray.xr5c8_qb xmacro.xarray.xr5c9_q xmacro.xarray.xr5c9_qb xmacro.xarray.xr5c10_q xmacro.xarray.xr5c10_qb xmacro.xarray.xr5c11_q xmacro.xarray.xr5c11_qb xmacro.xarray.xr5c12_q xmacro.xarray.xr5c12_qb xmacro.xarray.xr5c13_q xmacro.xarray.xr5c13_qb xmacro.xarray.xr5c14_q xmacro.xarray.xr5c14_qb xmacro.xarray.xr5c15_q xmacro.xarray.xr5c15_qb xmacro.xarray.xr6c0_q xmacro.xarray.xr6c0_qb xmacro.xarray.xr6c1_q xmacro.xarray.xr6c1_qb xmacro.xarray.xr6c2_q xmacro.xarray.xr6c2_qb xmacro.xarray.xr6c3_q xmacro.xarray.xr6c3_qb xmacro.xarray.xr6c4_q xmacro.xarray.xr6c4_qb xmacro.xarray.xr6c5_q xmacro.xarray.xr6c5_qb xmacro.xarray.xr6c6_q xmacro.xarray.xr6c6_qb xmacro.xarray.xr6c7_q xmacro.xarray.xr6c7_qb xmacro.xarray.xr6c8_q xmacro.xarray.xr6c8_qb xmacro.xarray.xr6c9_q xmacro.xarray.xr6c9_qb xmacro.xarray.xr6c10_q xmacro.xarray.xr6c10_qb xmacro.xarray.xr6c11_q xmacro.xarray.xr6c11_qb xmacro.xarray.xr6c12_q xmacro.xarray.xr6c12_qb xmacro.xarray.xr6c13_q xmacro.xarray.xr6c13_qb xmacro.xarray.xr6c14_q xmacro.xarray.xr6c14_qb xmacro.xarray.xr6c15_q xmacro.xarray.xr6c15_qb xmacro.xarray.xr7c0_q xmacro.xarray.xr7c0_qb xmacro.xarray.xr7c1_q xmacro.xarray.xr7c1_qb xmacro.xarray.xr7c2_q xmacro.xarray.xr7c2_qb xmacro.xarray.xr7c3_q xmacro.xarray.xr7c3_qb xmacro.xarray.xr7c4_q xmacro.xarray.xr7c4_qb xmacro.xarray.xr7c5_q xmacro.xarray.xr7c5_qb xmacro.xarray.xr7c6_q xmacro.xarray.xr7c6_qb xmacro.xarray.xr7c7_q xmacro.xarray.xr7c7_qb xmacro.xarray.xr7c8_q xmacro.xarray.xr7c8_qb xmacro.xarray.xr7c9_q xmacro.xarray.xr7c9_qb xmacro.xarray.xr7c10_q xmacro.xarray.xr7c10_qb xmacro.xarray.xr7c11_q xmacro.xarray.xr7c11_qb xmacro.xarray.xr7c12_q xmacro.xarray.xr7c12_qb xmacro.xarray.xr7c13_q xmacro.xarray.xr7c13_qb xmacro.xarray.xr7c14_q xmacro.xarray.xr7c14_qb xmacro.xarray.xr7c15_q xmacro.xarray.xr7c15_qb xmacro.xarray.xr8c0_q xmacro.xarray.xr8c0_qb xmacro.xarray.xr8c1_q xmacro.xarray.xr8c1_qb xmacro.xarray.xr8c2_q xmacro.xarray.xr8c2_qb xmacro.xarray.xr8c3_q xmacro.xarray.xr8c3_qb xmacro.xarray.xr8c4_q xmacro.xarray.xr8c4_qb xmacro.xarray.xr8c5_q xmacro.xarray.xr8c5_qb xmacro.xarray.xr8c6_q xmacro.xarray.xr8c6_qb xmacro.xarray.xr8c7_q xmacro.xarray.xr8c7_qb xmacro.xarray.xr8c8_q xmacro.xarray.xr8c8_qb xmacro.xarray.xr8c9_q xmacro.xarray.xr8c9_qb xmacro.xarray.xr8c10_q xmacro.xarray.xr8c10_qb xmacro.xarray.xr8c11_q xmacro.xarray.xr8c11_qb xmacro.xarray.xr8c12_q xmacro.xarray.xr8c12_qb xmacro.xarray.xr8c13_q xmacro.xarray.xr8c13_qb xmacro.xarray.xr8c14_q xmacro.xarray.xr8c14_qb xmacro.xarray.xr8c15_q xmacro.xarray.xr8c15_qb xmacro.xarray.xr9c0_q xmacro.xarray.xr9c0_qb xmacro.xarray.xr9c1_q xmacro.xarray.xr9c1_qb xmacro.xarray.xr9c2_q xmacro.xarray.xr9c2_qb xmacro.xarray.xr9c3_q xmacro.xarray.xr9c3_qb xmacro.xarray.xr9c4_q xmacro.xarray.xr9c4_qb xmacro.xarray.xr9c5_q xmacro.xarray.xr9c5_qb xmacro.xarray.xr9c6_q xmacro.xarray.xr9c6_qb xmacro.xarray.xr9c7_q xmacro.xarray.xr9c7_qb xmacro.xarray.xr9c8_q xmacro.xarray.xr9c8_qb xmacro.xarray.xr9c9_q xmacro.xarray.xr9c9_qb xmacro.xarray.xr9c10_q xmacro.xarray.xr9c10_qb xmacro.xarray.xr9c11_q xmacro.xarray.xr9c11_qb xmacro.xarray.xr9c12_q xmacro.xarray.xr9c12_qb xmacro.xarray.xr9c13_q xmacro.xarray.xr9c13_qb xmacro.xarray.xr9c14_q xmacro.xarray.xr9c14_qb xmacro.xarray.xr9c15_q xmacro.xarray.xr9c15_qb xmacro.xarray.xr10c0_q xmacro.xarray.xr10c0_qb xmacro.xarray.xr10c1_q xmacro.xarray.xr10c1_qb xmacro.xarray.xr10c2_q xmacro.xarray.xr10c2_qb xmacro.xarray.xr10c3_q xmacro.xarray.xr10c3_qb xmacro.xarray.xr10c4_q xmacro.xarray.xr10c4_qb xmacro.xarray.xr10c5_q xmacro.xarray.xr10c5_qb xmacro.xarray.xr10c6_q xmacro.xarray.xr10c6_qb xmacro.xarray.xr10c7_q xmacro.xarray.xr10c7_qb xmacro.xarray.xr10c8_q xmacro.xarray.xr10c8_qb xmacro.xarray.xr10c9_q xmacro.xarray.xr10c9_qb xmacro.xarray.xr10c10_q xmacro.xarray.xr10c10_qb xmacro.xarray.xr10c11_q xmacro.xarray.xr10c11_qb xmacro.xarray.xr10c12_q xmacro.xarray.xr10c12_qb xmacro.xarray.xr10c13_q xmacro.xarray.xr10c13_qb xmacro.xarray.xr10c14_q xmacro.xarray.xr10c14_qb xmacro.xarray.xr10c15_q xmacro.xarray.xr10c15_qb xmacro.xarray.xr11c0_q xmacro.xarray.xr11c0_qb xmacro.xarray.xr11c1_q xmacro.xarray.xr11c1_qb xmacro.xarray.xr11c2_q xmacro.xarray.xr11c2_qb xmacro.xarray.xr11c3_q xmacro.xarray.xr11c3_qb xmacro.xarray.xr11c4_q xmacro.xarray.xr11c4_qb xmacro.xarray.xr11c5_q xmacro.xarray.xr11c5_qb xmacro.xarray.xr11c6_q xmacro.xarray.xr11c6_qb xmacro.xarray.xr11c7_q xmacro.xarray.xr11c7_qb xmacro.xarray.xr11c8_q xmacro.xarray.xr11c8_qb xmacro.xarray.xr11c9_q xmacro.xarray.xr11c9_qb xmacro.xarray.xr11c10_q xmacro.xarray.xr11c10_qb xmacro.xarray.xr11c11_q xmacro.xarray.xr11c11_qb xmacro.xarray.xr11c12_q xmacro.xarray.xr11c12_qb xmacro.xarray.xr11c13_q xmacro.xarray.xr11c13_qb xmacro.xarray.xr11c14_q xmacro.xarray.xr11c14_qb xmacro.xarray.xr11c15_q xmacro.xarray.xr11c15_qb xmacro.xarray.xr12c0_q xmacro.xarray.xr12c0_qb xmacro.xarray.xr12c1_q xmacro.xarray.xr12c1_qb xmacro.xarray.xr12c2_q xmacro.xarray.xr12c2_qb xmacro.xarray.xr12c3_q xmacro.xarray.xr12c3_qb xmacro.xarray.xr12c4_q xmacro.xarray.xr12c4_qb xmacro.xarray.xr12c5_q xmacro.xarray.xr12c5_qb xmacro.xarray.xr12c6_q xmacro.xarray.xr12c6_qb xmacro.xarray.xr12c7_q xmacro.xarray.xr12c7_qb xmacro.xarray.xr12c8_q xmacro.xarray.xr12c8_qb xmacro.xarray.xr12c9_q xmacro.xarray.xr12c9_qb xmacro.xarray.xr12c10_q xmacro.xarray.xr12c10_qb xmacro.xarray.xr12c11_q xmacro.xarray.xr12c11_qb xmacro.xarray.xr12c12_q xmacro.xarray.xr12c12_qb xmacro.xarray.xr12c13_q xmacro.xarray.xr12c13_qb xmacro.xarray.xr12c14_q xmacro.xarray.xr12c14_qb xmacro.xarray.xr12c15_q xmacro.xarray.xr12c15_qb xmacro.xarray.xr13c0_q xmacro.xarray.xr13c0_qb xmacro.xarray.xr13c1_q xmacro.xarray.xr13c1_qb xmacro.xarray.xr13c2_q xmacro.xarray.xr13c2_qb xmacro.xarray.xr13c3_q xmacro.xarray.xr13c3_qb xmacro.xarray.xr13c4_q xmacro.xarray.xr13c4_qb xmacro.xarray.xr13c5_q xmacro.xarray.xr13c5_qb xmacro.xarray.xr13c6_q xmacro.xarray.xr13c6_qb xmacro.xarray.xr13c7_q xmacro.xarray.xr13c7_qb xmacro.xarray.xr13c8_q xmacro.xarray.xr13c8_qb xmacro.xarray.xr13c9_q xmacro.xarray.xr13c9_qb xmacro.xarray.xr13c10_q xmacro.xarray.xr13c10_qb xmacro.xarray.xr13c11_q xmacro.xarray.xr13c11_qb xmacro.xarray.xr13c12_q xmacro.xarray.xr13c12_qb xmacro.xarray.xr13c13_q xmacro.xarray.xr13c13_qb xmacro.xarray.xr13c14_q xmacro.xarray.xr13c14_qb xmacro.xarray.xr13c15_q xmacro.xarray.xr13c15_qb xmacro.xarray.xr14c0_q xmacro.xarray.xr14c0_qb xmacro.xarray.xr14c1_q xmacro.xarray.xr14c1_qb xmacro.xarray.xr14c2_q xmacro.xarray.xr14c2_qb xmacro.xarray.xr14c3_q xmacro.xarray.xr14c3_qb xmacro.xarray.xr14c4_q xmacro.xarray.xr14c4_qb xmacro.xarray.xr14c5_q xmacro.xarray.xr14c5_qb xmacro.xarray.xr14c6_q xmacro.xarray.xr14c6_qb xmacro.xarray.xr14c7_q xmacro.xarray.xr14c7_qb xmacro.xarray.xr14c8_q xmacro.xarray.xr14c8_qb xmacro.xarray.xr14c9_q xmacro.xarray.xr14c9_qb xmacro.xarray.xr14c10_q xmacro.xarray.xr14c10_qb xmacro.xarray.xr14c11_q xmacro.xarray.xr14c11_qb xmacro.xarray.xr14c12_q xmacro.xarray.xr14c12_qb xmacro.xarray.xr14c13_q xmacro.xarray.xr14c13_qb xmacro.xarray.xr14c14_q xmacro.xarray.xr14c14_qb xmacro.xarray.xr14c15_q xmacro.xarray.xr14c15_qb xmacro.xarray.xr15c0_q xmacro.xarray.xr15c0_qb xmacro.xarray.xr15c1_q xmacro.xarray.xr15c1_qb xmacro.xarray.xr15c2_q xmacro.xarray.xr15c2_qb xmacro.xarray.xr15c3_q xmacro.xarray.xr15c3_qb xmacro.xarray.xr15c4_q xmacro.xarray.xr15c4_qb xmacro.xarray.xr15c5_q xmacro.xarray.xr15c5_qb xmacro.xarray.xr15c6_q xmacro.xarray.xr15c6_qb xmacro.xarray.xr15c7_q xmacro.xarray.xr15c7_qb xmacro.xarray.xr15c8_q xmacro.xarray.xr15c8_qb xmacro.xarray.xr15c9_q xmacro.xarray.xr15c9_qb xmacro.xarray.xr15c10_q xmacro.xarray.xr15c10_qb xmacro.xarray.xr15c11_q xmacro.xarray.xr15c11_qb xmacro.xarray.xr15c12_q xmacro.xarray.xr15c12_qb xmacro.xarray.xr15c13_q xmacro.xarray.xr15c13_qb xmacro.xarray.xr15c14_q xmacro.xarray.xr15c14_qb xmacro.xarray.xr15c15_q xmacro.xarray.xr15c15_qb
  let stored = v($node)[last]
  echo "$node $&stored" >> cells.txt
end
rusage totalcputime
.endc

* PRELOAD CHECK
.include $ROOT/spice/preload_check.inc
.end
