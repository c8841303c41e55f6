v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {on in standby, so L 0.15} -60 -90 0 0 0.2 0.2 {}
T {restores 33 fF in 10 ns at ss 1.0 V} -60 -70 0 0 0.2 0.2 {}
T {equaliser, evens out the last mV} 360 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MBL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MBLB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MEQ L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=PCHB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=BLB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=PCHB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=BLB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=PCHB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=PCHB}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=VDD}
