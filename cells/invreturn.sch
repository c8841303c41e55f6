v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfet 0.15 long, on in standby} 60 -80 0 0 0.25 0.25 {}
T {only where the output is high in standby} 60 -60 0 0 0.25 0.25 {}
T {nfet near minimum} 60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l4 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {devices/opin.sym} -200 -80 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=VSS}
