v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {parallel pull-ups 2 wide and 0.15 long, output high in standby} 0 -160 0 0 0.25 0.25 {}
T {series pull-downs narrow and 0.35 long, with the MOS load they time the write pulse} 260 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l4 lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l8 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 20 60 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 0 {name=l12 lab=STACK}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MNB L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l13 lab=STACK}
C {devices/lab_pin.sym} -20 180 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 20 180 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 0 {name=l16 lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -80 0 0 {name=p2 lab=B}
C {devices/opin.sym} -200 -60 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -20 0 0 {name=p5 lab=VSS}
