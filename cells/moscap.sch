v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate load of about 35 fF, an nfet so the timed fall follows the nfet corner} 0 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MC L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 lab=A}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
