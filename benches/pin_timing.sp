VESTA-RETAIN pin timing, the least setup and hold of CEN, WEN, A and D
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/rowdec.spice
.option klu bypass=1 trtol=1 num_threads=1

* INPUT FLOPS AND WHAT THEY DRIVE
* The control with its clock buffers, the row decoder for the address flops' load and the replica
* path that ends each access, and the sixteen write drivers, whose data flops CLOCK clocks. The
* array and the sense amplifiers are their loads alone, lumped as in the model bench's read path:
* the charge steps of the extracted array at ss 1.0 V 0 C, and for SAE the gate charge of sixteen
* sense amplifiers, 81 fF at ss 1.0 V to 113 fF at ff 1.8 V, taken as 100 fF. The bitlines have no
* precharge here, which no flop sees.
.subckt pins CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VSS
xctrl CLK CEN WEN A0 A1 A2 A3 RWL PCHB WLEN WWLEN WE SAE CLOCK ADDR0 ADDR1 ADDR2 ADDR3 VDD VSS ctrl
xrowdec ADDR0 ADDR1 ADDR2 ADDR3 WLEN WWLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL VDD VSS rowdec
xwrite0 CLOCK D0 WE BL0 BLB0 VDD VSS wdrv
xwrite1 CLOCK D1 WE BL1 BLB1 VDD VSS wdrv
xwrite2 CLOCK D2 WE BL2 BLB2 VDD VSS wdrv
xwrite3 CLOCK D3 WE BL3 BLB3 VDD VSS wdrv
xwrite4 CLOCK D4 WE BL4 BLB4 VDD VSS wdrv
xwrite5 CLOCK D5 WE BL5 BLB5 VDD VSS wdrv
xwrite6 CLOCK D6 WE BL6 BLB6 VDD VSS wdrv
xwrite7 CLOCK D7 WE BL7 BLB7 VDD VSS wdrv
xwrite8 CLOCK D8 WE BL8 BLB8 VDD VSS wdrv
xwrite9 CLOCK D9 WE BL9 BLB9 VDD VSS wdrv
xwrite10 CLOCK D10 WE BL10 BLB10 VDD VSS wdrv
xwrite11 CLOCK D11 WE BL11 BLB11 VDD VSS wdrv
xwrite12 CLOCK D12 WE BL12 BLB12 VDD VSS wdrv
xwrite13 CLOCK D13 WE BL13 BLB13 VDD VSS wdrv
xwrite14 CLOCK D14 WE BL14 BLB14 VDD VSS wdrv
xwrite15 CLOCK D15 WE BL15 BLB15 VDD VSS wdrv

* LUMPED LOADS
cpchb PCHB VSS 60f
creplica RWL VSS 39.5f
cwl0 WL0 VSS 37.7f
cwl1 WL1 VSS 37.7f
cwl2 WL2 VSS 37.7f
cwl3 WL3 VSS 37.7f
cwl4 WL4 VSS 37.7f
cwl5 WL5 VSS 37.7f
cwl6 WL6 VSS 37.7f
cwl7 WL7 VSS 37.7f
cwl8 WL8 VSS 37.7f
cwl9 WL9 VSS 37.7f
cwl10 WL10 VSS 37.7f
cwl11 WL11 VSS 37.7f
cwl12 WL12 VSS 37.7f
cwl13 WL13 VSS 37.7f
cwl14 WL14 VSS 37.7f
cwl15 WL15 VSS 37.7f
cwwl0 WWL0 VSS 43.3f
cwwl1 WWL1 VSS 43.3f
cwwl2 WWL2 VSS 43.3f
cwwl3 WWL3 VSS 43.3f
cwwl4 WWL4 VSS 43.3f
cwwl5 WWL5 VSS 43.3f
cwwl6 WWL6 VSS 43.3f
cwwl7 WWL7 VSS 43.3f
cwwl8 WWL8 VSS 43.3f
cwwl9 WWL9 VSS 43.3f
cwwl10 WWL10 VSS 43.3f
cwwl11 WWL11 VSS 43.3f
cwwl12 WWL12 VSS 43.3f
cwwl13 WWL13 VSS 43.3f
cwwl14 WWL14 VSS 43.3f
cwwl15 WWL15 VSS 43.3f
cbl0 BL0 VSS 37f
cblb0 BLB0 VSS 37f
cbl1 BL1 VSS 37f
cblb1 BLB1 VSS 37f
cbl2 BL2 VSS 37f
cblb2 BLB2 VSS 37f
cbl3 BL3 VSS 37f
cblb3 BLB3 VSS 37f
cbl4 BL4 VSS 37f
cblb4 BLB4 VSS 37f
cbl5 BL5 VSS 37f
cblb5 BLB5 VSS 37f
cbl6 BL6 VSS 37f
cblb6 BLB6 VSS 37f
cbl7 BL7 VSS 37f
cblb7 BLB7 VSS 37f
cbl8 BL8 VSS 37f
cblb8 BLB8 VSS 37f
cbl9 BL9 VSS 37f
cblb9 BLB9 VSS 37f
cbl10 BL10 VSS 37f
cblb10 BLB10 VSS 37f
cbl11 BL11 VSS 37f
cblb11 BLB11 VSS 37f
cbl12 BL12 VSS 37f
cblb12 BLB12 VSS 37f
cbl13 BL13 VSS 37f
cblb13 BLB13 VSS 37f
cbl14 BL14 VSS 37f
cblb14 BLB14 VSS 37f
cbl15 BL15 VSS 37f
cblb15 BLB15 VSS 37f
csense SAE VSS 100f
cw_clock CLOCK VSS 12f
cw_we WE VSS 12f
cw_sae SAE VSS 12f
.ends pins

* SWEEPS
* One plan for 1.0 V and one for the test supply, picked by the supply (scripts/sequence.py).
.include $ROOT/benches/stimulus_pin_timing.inc

* IDLE START
.ic v(xmacro.xctrl.act)=0 v(xmacro.xctrl.xactive.m1)=0 v(xmacro.xctrl.xactive.m2)={vdd} v(xmacro.xctrl.xactive.s1)={vdd}
vvdd vdd 0 {vdd}
xmacro clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd 0 pins

.control
save v(vdd) v(clk) v(variant) v(cen) v(wen) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(xmacro.xctrl.act) v(xmacro.xctrl.write) v(xmacro.addr0) v(xmacro.addr1) v(xmacro.addr2) v(xmacro.addr3) v(xmacro.xwrite0.data) v(xmacro.xwrite1.data) v(xmacro.xwrite2.data) v(xmacro.xwrite3.data) v(xmacro.xwrite4.data) v(xmacro.xwrite5.data) v(xmacro.xwrite6.data) v(xmacro.xwrite7.data) v(xmacro.xwrite8.data) v(xmacro.xwrite9.data) v(xmacro.xwrite10.data) v(xmacro.xwrite11.data) v(xmacro.xwrite12.data) v(xmacro.xwrite13.data) v(xmacro.xwrite14.data) v(xmacro.xwrite15.data) v(xmacro.xctrl.clear)
tran 0.1n $&tstop 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata pins.txt v(vdd) v(clk) v(variant) v(cen) v(wen) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(xmacro.xctrl.act) v(xmacro.xctrl.write) v(xmacro.addr0) v(xmacro.addr1) v(xmacro.addr2) v(xmacro.addr3) v(xmacro.xwrite0.data) v(xmacro.xwrite1.data) v(xmacro.xwrite2.data) v(xmacro.xwrite3.data) v(xmacro.xwrite4.data) v(xmacro.xwrite5.data) v(xmacro.xwrite6.data) v(xmacro.xwrite7.data) v(xmacro.xwrite8.data) v(xmacro.xwrite9.data) v(xmacro.xwrite10.data) v(xmacro.xwrite11.data) v(xmacro.xwrite12.data) v(xmacro.xwrite13.data) v(xmacro.xwrite14.data) v(xmacro.xwrite15.data) v(xmacro.xctrl.clear)
rusage totalcputime
.endc
.end
