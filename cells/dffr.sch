v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INVERTERS} 0 -300 0 0 0.3 0.3 {}
T {MASTER, open while CLK is low} 400 -300 0 0 0.3 0.3 {}
T {SLAVE, open while CLK is high} 1200 -300 0 0 0.3 0.3 {}
T {all pfets 0.18 long, since half of them are off in standby} 0 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.18 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=CKB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l8 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.18 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l11 lab=CKI}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l12 lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l13 lab=CKI}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l16 lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l17 lab=D}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l19 lab=M1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l20 lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MP3 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l21 lab=D}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l23 lab=M1}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l24 lab=CKI}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP5 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l35 lab=MF}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l36 lab=M2}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l37 lab=MF}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l40 lab=M2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l41 lab=MF}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l43 lab=M1}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l44 lab=CKI}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MP6 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l45 lab=MF}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l47 lab=M1}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l48 lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l49 lab=M2}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l51 lab=S1}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l52 lab=CKI}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MP7 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l53 lab=M2}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l55 lab=S1}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l56 lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MP9 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l67 lab=SF}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l68 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -80 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -110 0 0 {name=l69 lab=SF}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l72 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l73 lab=SF}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l75 lab=S1}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l76 lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -80 0 0 {name=MP10 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -110 0 0 {name=l77 lab=SF}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l79 lab=S1}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l80 lab=CKI}
T {RESET, clears master and slave so a release with CLK high gives no second cycle} 400 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP4 L=0.18 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l103 lab=M2}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l104 lab=M1}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP4R L=0.18 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 620 300 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 620 330 0 0 {name=l107 lab=M2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l108 lab=RB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l109 lab=M2}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l111 lab=M2S}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l112 lab=M1}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MN4R L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 390 0 0 {name=l113 lab=M2S}
C {devices/lab_pin.sym} 620 420 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 620 450 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 580 420 0 0 {name=l116 lab=RB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MP8 L=0.18 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l117 lab=QP}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l119 lab=Q}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l120 lab=S1}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MP8R L=0.18 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l123 lab=QP}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l124 lab=R}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=MN8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l125 lab=Q}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l128 lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 0 0 {name=MN8R L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l129 lab=Q}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l132 lab=R}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP11 L=0.18 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l135 lab=RB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l136 lab=R}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l137 lab=RB}
C {devices/lab_pin.sym} 20 420 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 20 450 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} -20 420 0 0 {name=l140 lab=R}
T {stacked pairs twice as wide} 600 200 0 0 0.25 0.25 {}
T {output stack 4 wide, ACT feeds five gates and sets the access time} 1400 200 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=R}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
