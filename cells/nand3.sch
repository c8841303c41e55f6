v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {parallel pull-ups 2 wide, 0.15 long, since every instance is high in standby} 0 -160 0 0 0.25 0.25 {}
T {three-high stack 2 wide, WLEN and the row driver follow it} 260 60 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MPC L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l12 lab=C}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 20 60 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 0 {name=l16 lab=UPPER}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l17 lab=UPPER}
C {devices/lab_pin.sym} -20 180 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 20 180 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 0 {name=l20 lab=LOWER}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNC L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=LOWER}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=C}
C {devices/lab_pin.sym} 20 300 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 330 0 0 {name=l24 lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -80 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=C}
C {devices/opin.sym} -200 -40 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -200 -20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 0 0 0 {name=p6 lab=VSS}
