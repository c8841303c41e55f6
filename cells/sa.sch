v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM} 0 -400 0 0 0.3 0.3 {}
T {OUTPUT LATCH} 1000 -400 0 0 0.3 0.3 {}
T {reset, off while sensing} 45 -325 0 0 0.2 0.2 {}
T {restores the high side, off in standby} 245 -325 0 0 0.2 0.2 {}
T {reset, off while sensing} 645 -325 0 0 0.2 0.2 {}
T {0.3 long, sets most of the offset} 245 -175 0 0 0.2 0.2 {}
T {clears the tail side, no memory} 45 -175 0 0 0.2 0.2 {}
T {4 x 0.5 for the offset budget} 245 -25 0 0 0.2 0.2 {}
T {wide, pulls X down in 0.5 ns} 345 125 0 0 0.2 0.2 {}
T {low trip, ignores the common dip, 4 wide for the slow pfet corner} 1045 -325 0 0 0.2 0.2 {}
T {sets LQ straight from OUTL} 1445 -325 0 0 0.2 0.2 {}
T {beats the keeper at any corner} 1645 -175 0 0 0.2 0.2 {}
T {weak keeper, 0.5 long} 1445 125 0 0 0.2 0.2 {}
T {4 wide for the output power, drives 10 fF and the pin at sf} 1845 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MRL L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 lab=OUTL}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=SAE}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPL L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l6 lab=OUTL}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l7 lab=OUTR}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPR L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l10 lab=OUTR}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l11 lab=OUTL}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MRR L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l14 lab=OUTR}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l15 lab=SAE}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MNL L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l17 lab=OUTL}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l18 lab=XL}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l19 lab=OUTR}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MNR L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l21 lab=OUTR}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l22 lab=XR}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l23 lab=OUTL}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MRXL L=0.18 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l26 lab=XL}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l27 lab=SAE}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MRXR L=0.18 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l30 lab=XR}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l31 lab=SAE}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MINL L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l33 lab=XL}
C {devices/lab_pin.sym} 220 30 0 0 {name=l34 lab=TAIL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l35 lab=BL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MINR L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l37 lab=XR}
C {devices/lab_pin.sym} 420 30 0 0 {name=l38 lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l39 lab=BLB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MTAIL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 320 180 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 280 150 0 0 {name=l43 lab=SAE}
C {devices/lab_pin.sym} 320 150 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPSET L=0.18 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l46 lab=SET}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l47 lab=OUTL}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MNSET L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l49 lab=SET}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l51 lab=OUTL}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPCLR L=0.18 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l54 lab=CLR}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l55 lab=OUTR}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MNCLR L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l57 lab=CLR}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l59 lab=OUTR}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MPLQ L=0.18 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l62 lab=LQ}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l63 lab=OUTL}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MNLQ L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l65 lab=LQ}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l67 lab=CLR}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MPLQB L=0.18 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l70 lab=LQB}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l71 lab=OUTR}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MNLQB L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l73 lab=LQB}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l75 lab=SET}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPKQ L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l78 lab=LQ}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l79 lab=LQB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MNKQ L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l81 lab=LQ}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l83 lab=LQB}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPKQB L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l86 lab=LQB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l87 lab=LQ}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MNKQB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l89 lab=LQB}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l91 lab=LQ}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MPOUT L=0.18 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l94 lab=Q}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l95 lab=LQB}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MNOUT L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l97 lab=Q}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l99 lab=LQB}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l100 lab=VSS}
C {devices/iopin.sym} -400 -220 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -200 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -400 -160 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p6 lab=VSS}
