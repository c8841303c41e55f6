v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEFT HALF} -1200 -300 0 0 0.3 0.3 {}
T {PL, 0.25 long to leak little, weak so that AWL wins a write} -1200 -210 0 0 0.2 0.2 {}
T {AWL, twice minimum, the write margin is shortest at fs} -1200 -170 0 0 0.2 0.2 {}
T {NL2, minimum, carries no read current} -1200 -50 0 0 0.2 0.2 {}
T {AXL, minimum, for 10 uA of read current at fs 70 C} -1200 70 0 0 0.2 0.2 {}
T {NL1, twice AXL, keeps the read bump low} -1200 110 0 0 0.2 0.2 {}
T {RIGHT HALF} 640 -300 0 0 0.3 0.3 {}
T {PR, as PL} 640 -210 0 0 0.2 0.2 {}
T {AWR, as AWL} 640 -170 0 0 0.2 0.2 {}
T {NR2, as NL2} 640 -50 0 0 0.2 0.2 {}
T {AXR, as AXL, and lifts NR as the feedback device} 640 70 0 0 0.2 0.2 {}
T {NR1, as NL1} 640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MPL L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 -40 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 0 {name=MNL1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -520 80 0 0 {name=MAXL L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -520 -160 0 0 {name=MAWL L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPR L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MNR1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 80 0 0 {name=MAXR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -160 0 0 {name=MAWR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l1 lab=Q}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l4 lab=VDDA}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l5 lab=Q}
C {devices/lab_pin.sym} -320 -40 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} -280 -10 0 0 {name=l7 lab=NL}
C {devices/lab_pin.sym} -280 -40 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -280 90 0 0 {name=l9 lab=NL}
C {devices/lab_pin.sym} -320 120 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} -280 150 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -280 120 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -500 50 0 0 {name=l13 lab=BL}
C {devices/lab_pin.sym} -540 80 0 0 {name=l14 lab=WL}
C {devices/lab_pin.sym} -500 110 0 0 {name=l15 lab=NL}
C {devices/lab_pin.sym} -500 80 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} -500 -190 0 0 {name=l17 lab=BL}
C {devices/lab_pin.sym} -540 -160 0 0 {name=l18 lab=WWL}
C {devices/lab_pin.sym} -500 -130 0 0 {name=l19 lab=Q}
C {devices/lab_pin.sym} -500 -160 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l21 lab=QB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l24 lab=VDDA}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l25 lab=QB}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l26 lab=Q}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l27 lab=NR}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 320 90 0 0 {name=l29 lab=NR}
C {devices/lab_pin.sym} 280 120 0 0 {name=l30 lab=Q}
C {devices/lab_pin.sym} 320 150 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 120 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 540 50 0 0 {name=l33 lab=BLB}
C {devices/lab_pin.sym} 500 80 0 0 {name=l34 lab=WL}
C {devices/lab_pin.sym} 540 110 0 0 {name=l35 lab=NR}
C {devices/lab_pin.sym} 540 80 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 540 -190 0 0 {name=l37 lab=BLB}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l38 lab=WWL}
C {devices/lab_pin.sym} 540 -130 0 0 {name=l39 lab=QB}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l40 lab=VSS}
C {devices/iopin.sym} -800 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -800 -280 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -800 -260 0 0 {name=p3 lab=WL}
C {devices/ipin.sym} -800 -240 0 0 {name=p4 lab=WWL}
C {devices/iopin.sym} -800 -220 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -800 -200 0 0 {name=p6 lab=VSS}
