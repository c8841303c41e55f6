v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DATA FLOP, captures D at the rising CLK edge} 0 -600 0 0 0.3 0.3 {}
T {all flop pfets 0.18 long, half of them are off in standby} 0 -560 0 0 0.2 0.2 {}
T {DRIVE LOGIC} 0 -100 0 0 0.3 0.3 {}
T {BITLINE DRIVERS} 1400 -100 0 0 0.3 0.3 {}
T {minimum, one NAND input} 45 -25 0 0 0.2 0.2 {}
T {NAND2, drives the holding pfet gate} 245 -25 0 0 0.2 0.2 {}
T {series pair, twice minimum} 245 125 0 0 0.2 0.2 {}
T {drives the 2 um pull-down gate at ss} 1045 -25 0 0 0.2 0.2 {}
T {pulls 40 fF down in about 1 ns at ss} 1445 125 0 0 0.2 0.2 {}
T {holds the high bitline against the cell, off in standby} 1445 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=MFP1 L=0.18 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l2 lab=CKB}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -530 0 0 {name=MFN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -530 0 0 {name=l7 lab=CLK}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -650 0 0 {name=MFP2 L=0.18 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -680 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 220 -620 0 0 {name=l10 lab=CKI}
C {devices/lab_pin.sym} 180 -650 0 0 {name=l11 lab=CKB}
C {devices/lab_pin.sym} 220 -650 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -530 0 0 {name=MFN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l13 lab=CKI}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 180 -530 0 0 {name=l15 lab=CKB}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -650 0 0 {name=MFN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -680 0 0 {name=l17 lab=D}
C {devices/lab_pin.sym} 420 -620 0 0 {name=l18 lab=M1}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l19 lab=CKB}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -530 0 0 {name=MFP3 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l21 lab=D}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l22 lab=M1}
C {devices/lab_pin.sym} 380 -530 0 0 {name=l23 lab=CKI}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -650 0 0 {name=MFP4 L=0.18 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -680 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l26 lab=M2}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l27 lab=M1}
C {devices/lab_pin.sym} 620 -650 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -530 0 0 {name=MFN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l29 lab=M2}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 580 -530 0 0 {name=l31 lab=M1}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -650 0 0 {name=MFP5 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -680 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l34 lab=MF}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l35 lab=M2}
C {devices/lab_pin.sym} 820 -650 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -530 0 0 {name=MFN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -560 0 0 {name=l37 lab=MF}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 780 -530 0 0 {name=l39 lab=M2}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -650 0 0 {name=MFN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -680 0 0 {name=l41 lab=MF}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l42 lab=M1}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l43 lab=CKI}
C {devices/lab_pin.sym} 1020 -650 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -530 0 0 {name=MFP6 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -560 0 0 {name=l45 lab=MF}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l46 lab=M1}
C {devices/lab_pin.sym} 980 -530 0 0 {name=l47 lab=CKB}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -650 0 0 {name=MFN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -680 0 0 {name=l49 lab=M2}
C {devices/lab_pin.sym} 1220 -620 0 0 {name=l50 lab=S1}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l51 lab=CKI}
C {devices/lab_pin.sym} 1220 -650 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -530 0 0 {name=MFP7 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -560 0 0 {name=l53 lab=M2}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l54 lab=S1}
C {devices/lab_pin.sym} 1180 -530 0 0 {name=l55 lab=CKB}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -650 0 0 {name=MFP8 L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -680 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1420 -620 0 0 {name=l58 lab=DATA}
C {devices/lab_pin.sym} 1380 -650 0 0 {name=l59 lab=S1}
C {devices/lab_pin.sym} 1420 -650 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -530 0 0 {name=MFN8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l61 lab=DATA}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1380 -530 0 0 {name=l63 lab=S1}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -650 0 0 {name=MFP9 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -680 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1620 -620 0 0 {name=l66 lab=SF}
C {devices/lab_pin.sym} 1580 -650 0 0 {name=l67 lab=DATA}
C {devices/lab_pin.sym} 1620 -650 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -530 0 0 {name=MFN9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -560 0 0 {name=l69 lab=SF}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1580 -530 0 0 {name=l71 lab=DATA}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -650 0 0 {name=MFN10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -680 0 0 {name=l73 lab=SF}
C {devices/lab_pin.sym} 1820 -620 0 0 {name=l74 lab=S1}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l75 lab=CKB}
C {devices/lab_pin.sym} 1820 -650 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -530 0 0 {name=MFP10 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -560 0 0 {name=l77 lab=SF}
C {devices/lab_pin.sym} 1820 -500 0 0 {name=l78 lab=S1}
C {devices/lab_pin.sym} 1780 -530 0 0 {name=l79 lab=CKI}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPDATAB L=0.18 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l82 lab=DATAB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l83 lab=DATA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNDATAB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l85 lab=DATAB}
C {devices/lab_pin.sym} 20 180 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l87 lab=DATA}
C {devices/lab_pin.sym} 20 150 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPONEBA L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l90 lab=ONEB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l91 lab=WE}
C {devices/lab_pin.sym} 220 0 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPONEBB L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l94 lab=ONEB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l95 lab=DATA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MNONEBA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l97 lab=ONEB}
C {devices/lab_pin.sym} 220 180 0 0 {name=l98 lab=STKONE}
C {devices/lab_pin.sym} 180 150 0 0 {name=l99 lab=WE}
C {devices/lab_pin.sym} 220 150 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNONEBB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l101 lab=STKONE}
C {devices/lab_pin.sym} 220 330 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 180 300 0 0 {name=l103 lab=DATA}
C {devices/lab_pin.sym} 220 300 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPZEROBA L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l106 lab=ZEROB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l107 lab=WE}
C {devices/lab_pin.sym} 620 0 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPZEROBB L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l110 lab=ZEROB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l111 lab=DATAB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MNZEROBA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l113 lab=ZEROB}
C {devices/lab_pin.sym} 620 180 0 0 {name=l114 lab=STKZERO}
C {devices/lab_pin.sym} 580 150 0 0 {name=l115 lab=WE}
C {devices/lab_pin.sym} 620 150 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNZEROBB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l117 lab=STKZERO}
C {devices/lab_pin.sym} 620 330 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l119 lab=DATAB}
C {devices/lab_pin.sym} 620 300 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPONE L=0.18 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l122 lab=ONE}
C {devices/lab_pin.sym} 980 0 0 0 {name=l123 lab=ONEB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MNONE L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l125 lab=ONE}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 980 150 0 0 {name=l127 lab=ONEB}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPZERO L=0.18 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l130 lab=ZERO}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l131 lab=ZEROB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MNZERO L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l133 lab=ZERO}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l135 lab=ZEROB}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MNBLB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l137 lab=BLB}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l139 lab=ONE}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MNBL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l141 lab=BL}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l143 lab=ZERO}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPBL L=0.18 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l146 lab=BL}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l147 lab=ONEB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPBLB L=0.18 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l150 lab=BLB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l151 lab=ZEROB}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l152 lab=VDD}
C {devices/ipin.sym} -400 -240 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -220 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=WE}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=BL}
C {devices/iopin.sym} -400 -160 0 0 {name=p5 lab=BLB}
C {devices/iopin.sym} -400 -140 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
