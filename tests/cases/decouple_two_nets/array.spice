* array, extracted by Magic
.subckt array BL BLB WL VDD VSS
X0 BL WL xr0c0_q VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Cw0 BL BLB 1e-15
Cw1 BL VSS 2.5e-15
Cw2 WL BL 0.5f
Cw3 BLB VDD 3e-15
Cw4 xr0c0_q WL 4e-17
.ends array
