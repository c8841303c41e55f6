v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INVERTERS} 0 -340 0 0 0.3 0.3 {}
T {pfets 0.15 long for the supply's low end, except the holding pull-ups} 0 400 0 0 0.25 0.25 {}
T {the clock inverters serve the master only} 0 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=CKB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l8 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l11 lab=CKI}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l12 lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l13 lab=CKI}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l16 lab=CKB}
T {MASTER, open while CLK is low} 400 -340 0 0 0.3 0.3 {}
T {MF is D as sampled, M2 its inverse} 400 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l17 lab=D}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l19 lab=M1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l20 lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l21 lab=D}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l23 lab=M1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l24 lab=CKI}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l27 lab=M2}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l28 lab=M1}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l29 lab=M2}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l32 lab=M1}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 420 100 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 420 130 0 0 {name=l35 lab=MF}
C {devices/lab_pin.sym} 380 100 0 0 {name=l36 lab=M2}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l37 lab=MF}
C {devices/lab_pin.sym} 620 100 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 580 100 0 0 {name=l40 lab=M2}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l41 lab=MF}
C {devices/lab_pin.sym} 420 250 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 420 280 0 0 {name=l43 lab=M1}
C {devices/lab_pin.sym} 380 250 0 0 {name=l44 lab=CKI}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l45 lab=MF}
C {devices/lab_pin.sym} 620 250 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 620 280 0 0 {name=l47 lab=M1}
C {devices/lab_pin.sym} 580 250 0 0 {name=l48 lab=CKB}
T {SLAVE SET AND RESET, open while CLK and E are high} 800 -340 0 0 0.3 0.3 {}
T {stacks of three 1.5 wide, near minimum pull-ups} 800 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPSC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l51 lab=SETB}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l52 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPSM L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l55 lab=SETB}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l56 lab=MF}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=MNSC L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l57 lab=SETB}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l59 lab=SETS}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l60 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=MNSM L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l61 lab=SETE}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l64 lab=MF}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPRC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 820 100 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 820 130 0 0 {name=l67 lab=RSTB}
C {devices/lab_pin.sym} 780 100 0 0 {name=l68 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPRM L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l71 lab=RSTB}
C {devices/lab_pin.sym} 980 100 0 0 {name=l72 lab=M2}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MNRC L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l73 lab=RSTB}
C {devices/lab_pin.sym} 820 250 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 820 280 0 0 {name=l75 lab=RSTS}
C {devices/lab_pin.sym} 780 250 0 0 {name=l76 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MNRM L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l77 lab=RSTE}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 980 250 0 0 {name=l80 lab=M2}
T {SLAVE LATCH} 1200 -340 0 0 0.3 0.3 {}
T {set and reset pull-ups 2 wide, about 60 nA off at ff 1.8 V 70 C} 1200 400 0 0 0.25 0.25 {}
T {stacks 2 wide, so Q falls one gate after QB rises} 1200 430 0 0 0.25 0.25 {}
T {holding pull-ups 1 wide and 0.18 long, one of them off in standby} 1200 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPQS L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l83 lab=Q}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l84 lab=SETB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPQL L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l87 lab=Q}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l88 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=MNQS L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l89 lab=Q}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l91 lab=QN}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l92 lab=SETB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=MNQL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l93 lab=QN}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l96 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MPBR L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l99 lab=QB}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l100 lab=RSTB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MPBL L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l103 lab=QB}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l104 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MNBR L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l105 lab=QB}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l107 lab=BN}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l108 lab=RSTB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=MNBL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l109 lab=BN}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l112 lab=Q}
T {ENABLE, E holds the slave through an edge that the cycle flop does not take} 800 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=MNSE L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 620 0 0 {name=l300 lab=SETS}
C {devices/lab_pin.sym} 820 650 0 0 {name=l301 lab=VSS}
C {devices/lab_pin.sym} 820 680 0 0 {name=l302 lab=SETE}
C {devices/lab_pin.sym} 780 650 0 0 {name=l303 lab=E}
T {middle of the set stack, E settles before CLK, 1 wide for a light ENABLE} 845 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 650 0 0 {name=MPSE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l304 lab=VDD}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l306 lab=SETB}
C {devices/lab_pin.sym} 980 650 0 0 {name=l307 lab=E}
T {minimum, on in standby} 1045 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNRE L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l308 lab=RSTS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l309 lab=VSS}
C {devices/lab_pin.sym} 820 830 0 0 {name=l310 lab=RSTE}
C {devices/lab_pin.sym} 780 800 0 0 {name=l311 lab=E}
T {middle of the reset stack, 1 wide for a light ENABLE} 845 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPRE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l312 lab=VDD}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l314 lab=RSTB}
C {devices/lab_pin.sym} 980 800 0 0 {name=l315 lab=E}
T {minimum, on in standby} 1045 845 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=E}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
