v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INVERTERS} 0 -340 0 0 0.3 0.3 {}
T {ENABLE NAND, A and B} 400 -340 0 0 0.3 0.3 {}
T {LATCH, open while CLK is low} 800 -340 0 0 0.3 0.3 {}
T {OUTPUT AND HOLDING INVERTER} 1200 -340 0 0 0.3 0.3 {}
T {every pfet 0.15 long, each is narrow or on in standby} 0 100 0 0 0.25 0.25 {}
T {Q is A and B as they stood when CLK rose, held until CLK falls} 0 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPCB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=CKB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 lab=CLK}
T {as in the flops, on in standby} 45 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNCB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l8 lab=CLK}
T {minimum} 245 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MPCI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l11 lab=CKI}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l12 lab=CKB}
T {narrow, so 0.15 long} 45 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MNCI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l13 lab=CKI}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l16 lab=CKB}
T {minimum} 245 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPA L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l19 lab=N}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l20 lab=A}
T {off in standby at no VDS, N is high} 445 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPB L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l23 lab=N}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l24 lab=B}
T {on in standby, a fast disable} 645 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MNA L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l25 lab=N}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l27 lab=NS}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l28 lab=A}
T {stack 1.5 wide, READY to ENABLE is on the cycle} 445 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MNB L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l29 lab=NS}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l32 lab=B}
T {stack 1.5 wide} 645 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MNT L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l33 lab=N}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l35 lab=M1}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l36 lab=CKB}
T {passes the enable, twice minimum} 845 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPT L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l37 lab=N}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l39 lab=M1}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l40 lab=CKI}
T {passes the disable, on in standby} 1045 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l41 lab=MF}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l43 lab=M1}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l44 lab=CKI}
T {minimum, holds only} 845 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -50 0 0 {name=MPH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l45 lab=MF}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l47 lab=M1}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l48 lab=CKB}
T {minimum, holds only} 1045 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPQ L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l51 lab=Q}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l52 lab=M1}
T {drives E of six flops, off in standby, 2 wide as the flops set pull-ups} 1245 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MNQ L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l53 lab=Q}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l56 lab=M1}
T {drops E soon after CLK falls} 1445 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -50 0 0 {name=MPF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l59 lab=MF}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l60 lab=Q}
T {minimum, holds only} 1245 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l61 lab=MF}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l64 lab=Q}
T {minimum, holds only} 1445 -5 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
