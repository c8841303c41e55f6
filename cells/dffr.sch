v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INVERTERS} 0 -340 0 0 0.3 0.3 {}
T {pfets 0.15 long for the supply's low end, those off in standby narrow} 0 400 0 0 0.25 0.25 {}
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
T {RESET clears the master, so a release with CLK high gives no second cycle} 400 400 0 0 0.25 0.25 {}
T {stacked reset pair twice as wide} 400 430 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MP4R L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l31 lab=M2}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l32 lab=RB}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l33 lab=M2}
C {devices/lab_pin.sym} 420 100 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 420 130 0 0 {name=l35 lab=M2S}
C {devices/lab_pin.sym} 380 100 0 0 {name=l36 lab=M1}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN4R L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l37 lab=M2S}
C {devices/lab_pin.sym} 620 100 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 580 100 0 0 {name=l40 lab=RB}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 420 250 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 420 280 0 0 {name=l43 lab=MF}
C {devices/lab_pin.sym} 380 250 0 0 {name=l44 lab=M2}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l45 lab=MF}
C {devices/lab_pin.sym} 620 250 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 620 280 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 580 250 0 0 {name=l48 lab=M2}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l49 lab=MF}
C {devices/lab_pin.sym} 420 400 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 420 430 0 0 {name=l51 lab=M1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l52 lab=CKI}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l53 lab=MF}
C {devices/lab_pin.sym} 620 400 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 620 430 0 0 {name=l55 lab=M1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l56 lab=CKB}
T {RESET} 800 -340 0 0 0.3 0.3 {}
T {RB drives four gates} 800 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l59 lab=RB}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l60 lab=R}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l61 lab=RB}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l64 lab=R}
T {SLAVE SET, CLK, E and the sampled D} 1200 -340 0 0 0.3 0.3 {}
T {set stack of three 3 wide, as fast as two 2 wide, it starts the access} 1200 400 0 0 0.25 0.25 {}
T {pull-ups 2 wide, they end the set pulse at reset, on in standby} 1200 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPSC L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l67 lab=SETB}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l68 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPSM L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l71 lab=SETB}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l72 lab=MF}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=MNSC L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l73 lab=SETB}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l75 lab=SETS}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l76 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=MNSM L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l77 lab=SETE}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l80 lab=MF}
T {SLAVE LATCH, Q and S1} 1600 -340 0 0 0.3 0.3 {}
T {Q pull-up 4 wide for the six gates on ACT, 80 nA of leakage at ff 1.8 V 70 C} 1600 400 0 0 0.25 0.25 {}
T {S1 is QB, high when idle, and the Q stack 2 wide ends the cycle} 1600 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPQS L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l83 lab=Q}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l84 lab=SETB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPQL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l87 lab=Q}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l88 lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=MNQS L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l89 lab=Q}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l91 lab=QN}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l92 lab=SETB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -50 0 0 {name=MNQL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l93 lab=QN}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1820 -20 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l96 lab=S1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MPLQ L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l99 lab=S1}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l100 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MPLR L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l103 lab=S1}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l104 lab=RB}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MNLQ L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l105 lab=S1}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l107 lab=LN}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l108 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MNLR L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l109 lab=LN}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l112 lab=RB}
T {ENABLE, no set without E, which the clock gate latch holds through the high phase} 1200 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=MNSE L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l300 lab=SETS}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l301 lab=VSS}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l302 lab=SETE}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l303 lab=E}
T {middle of the set stack, E settles before CLK} 1245 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 650 0 0 {name=MPSE L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l304 lab=VDD}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l306 lab=SETB}
C {devices/lab_pin.sym} 1380 650 0 0 {name=l307 lab=E}
T {holds SETB only while E is low, on in standby} 1445 695 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=R}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=E}
C {devices/opin.sym} -200 -120 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -80 0 0 {name=p7 lab=VSS}
