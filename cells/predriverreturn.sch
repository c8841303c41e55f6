v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fan-out of about four, for an edge of the return} 0 400 0 0 0.25 0.25 {}
T {0.15 long, only where the output is high in standby} 0 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l8 lab=A}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} -200 -180 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
