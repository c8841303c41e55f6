v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfets 0.15 long, since both are on in standby} 0 400 0 0 0.25 0.25 {}
T {nfets 4 wide, the falling output releases the precharge} 0 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=STACK}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPB L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 lab=STACK}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l8 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MNA L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l12 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MNB L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l16 lab=B}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=B}
C {devices/opin.sym} -200 -160 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=VSS}
