v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MODE INVERTER} -1200 -800 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -700 0 0 {name=MINVP L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.18 long, off in stress only} -1040 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -560 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {near minimum} -1040 -580 0 0 0.2 0.2 {}
T {PASS DEVICE AND CLAMP} -500 -800 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -700 0 0 {name=MPASS L=0.18 W=240 nf=12 mult=1 ad=34.8 as=34.8 pd=243.48 ps=243.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {240/0.18, about 240 Ohm at sf 1.0 V, so 16 cells} -340 -720 0 0 0.2 0.2 {}
T {writing pull VDDA a few mV below VDD} -340 -704 0 0 0.2 0.2 {}
T {0.18 long, leaks far less than the divider draws} -340 -688 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -520 0 0 {name=MCLAMP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds GATE at VSS in normal mode} -340 -540 0 0 0.2 0.2 {}
T {OTA} 300 -800 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MLOADA L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide and long, so the diode node sits high} 460 -720 0 0 0.2 0.2 {}
T {enough for the pair at 1.6 V, sf 0 C} 460 -704 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MLOADB L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to MLOADA} 960 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -540 0 0 {name=MDIODE L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode connection, opened in normal mode} 460 -560 0 0 0.2 0.2 {}
T {nfet because DIODE sits near 0.6 V} 460 -544 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -540 0 0 {name=MMIRROROFF L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulls the mirror gate to VDD in normal mode} 960 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=MINA L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16/1 for offset, near weak inversion at 1 uA} 460 -400 0 0 0.2 0.2 {}
T {VDDA side on the diode input, the non-inverting one} 460 -384 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=MINB L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to MINA} 960 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -220 0 0 {name=MTAIL L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 uA tail, long for output resistance} 710 -240 0 0 0.2 0.2 {}
T {BIAS} 1500 -800 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MBIASON L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.18 long, off in normal mode} 1660 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 -580 0 0 {name=RBIAS L=560 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 520 kOhm, 2 uA into the diode} 1660 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -440 0 0 {name=MBIAS L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to MTAIL} 1660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -440 0 0 {name=MSINK L=2 W=80 nf=10 mult=1 ad=11.6 as=11.6 pd=82.9 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {40 uA load on VDDA, 20 times MBIAS} 1960 -460 0 0 0.2 0.2 {}
T {sets the pass device's gm, so its pole stays clear of the crossover} 1960 -444 0 0 0.2 0.2 {}
T {with the larger decap, and damps the rail after a write} 1960 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MBIASOFF L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {grounds the tail gate in normal mode} 1660 -320 0 0 0.2 0.2 {}
T {DIVIDERS} -1200 -300 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1080 -200 0 0 {name=RSENSETOP L=100 model=res_high_po_0p69 spiceprefix=X mult=1}
T {ratio 0.6, 14 uA at 1.65 V} -1040 -220 0 0 0.2 0.2 {}
T {large area for matching} -1040 -204 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1080 -100 0 0 {name=RSENSEBOTTOM L=150 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -1100 20 0 0 {name=MSENSEON L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {opens the divider in normal mode} -1040 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -680 -200 0 0 {name=RREFTOP L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
T {ratio 0.6 at ten times the VDDA divider's resistance,} -640 -236 0 0 0.2 0.2 {}
T {so VREF draws 1.3 uA and a 1 kOhm source moves the drop 1.3 mV} -640 -220 0 0 0.2 0.2 {}
T {2 um over 500: its feet and heads weigh less than in the VDDA divider,} -640 -204 0 0 0.2 0.2 {}
T {and this keeps the ratio the VDDA divider's} -640 -188 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -680 -100 0 0 {name=RREFBOTTOM L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
T {0.35 wide and long, so it matches better than the VDDA divider} -640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 20 0 0 {name=MREFON L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {a tenth of MSENSEON for a tenth of its current,} -640 0 0 0 0.2 0.2 {}
T {so both feet sit equally high} -640 16 0 0 0.2 0.2 {}
T {COMPENSATION AND DECAP} -300 -300 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -200 0 0 {name=CMILLER model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF Miller capacitor} -160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=CDECAP1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {7.2 pF VDDA decap in four 1.8 pF MIMs} 140 -236 0 0 0.2 0.2 {}
T {16 cells flipping in one write take about 12 mV off VDDA,} 140 -220 0 0 0.2 0.2 {}
T {far faster than the loop can follow} 140 -204 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -200 0 0 {name=CDECAP2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -50 0 0 {name=CDECAP3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -50 0 0 {name=CDECAP4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/iopin.sym} -1500 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1500 -680 0 0 {name=p2 lab=VDDA}
C {devices/ipin.sym} -1500 -660 0 0 {name=p3 lab=STRESS}
C {devices/ipin.sym} -1500 -640 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -1500 -620 0 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} -1080 -730 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -1120 -700 0 0 {name=l2 lab=STRESS}
C {devices/lab_pin.sym} -1080 -670 0 0 {name=l3 lab=STRESSB}
C {devices/lab_pin.sym} -1080 -700 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -1080 -590 0 0 {name=l5 lab=STRESSB}
C {devices/lab_pin.sym} -1120 -560 0 0 {name=l6 lab=STRESS}
C {devices/lab_pin.sym} -1080 -530 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -1080 -560 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -380 -730 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l10 lab=GATE}
C {devices/lab_pin.sym} -380 -670 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} -380 -700 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -380 -550 0 0 {name=l13 lab=GATE}
C {devices/lab_pin.sym} -420 -520 0 0 {name=l14 lab=STRESSB}
C {devices/lab_pin.sym} -380 -490 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -380 -520 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 420 -730 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l18 lab=MIRROR}
C {devices/lab_pin.sym} 420 -670 0 0 {name=l19 lab=DIODE}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 920 -730 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l22 lab=MIRROR}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l23 lab=GATE}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l25 lab=MIRROR}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l26 lab=STRESS}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l27 lab=DIODE}
C {devices/lab_pin.sym} 420 -540 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 880 -540 0 0 {name=l30 lab=STRESS}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l31 lab=MIRROR}
C {devices/lab_pin.sym} 920 -540 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 420 -410 0 0 {name=l33 lab=DIODE}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l34 lab=SENSE}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 920 -410 0 0 {name=l37 lab=GATE}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l38 lab=REFTAP}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 920 -380 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 670 -250 0 0 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 630 -220 0 0 {name=l42 lab=BIAS}
C {devices/lab_pin.sym} 670 -190 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 670 -220 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1620 -730 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l46 lab=STRESSB}
C {devices/lab_pin.sym} 1620 -670 0 0 {name=l47 lab=BIASTOP}
C {devices/lab_pin.sym} 1620 -700 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1620 -610 0 0 {name=l49 lab=BIASTOP}
C {devices/lab_pin.sym} 1620 -550 0 0 {name=l50 lab=BIAS}
C {devices/lab_pin.sym} 1600 -580 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l52 lab=BIAS}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l53 lab=BIAS}
C {devices/lab_pin.sym} 1620 -410 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1620 -440 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l56 lab=BIAS}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l57 lab=STRESSB}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} -1080 -230 0 0 {name=l60 lab=VDDA}
C {devices/lab_pin.sym} -1080 -170 0 0 {name=l61 lab=SENSE}
C {devices/lab_pin.sym} -1100 -200 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} -1080 -130 0 0 {name=l63 lab=SENSE}
C {devices/lab_pin.sym} -1080 -70 0 0 {name=l64 lab=SENSEFOOT}
C {devices/lab_pin.sym} -1100 -100 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} -1080 -10 0 0 {name=l66 lab=SENSEFOOT}
C {devices/lab_pin.sym} -1120 20 0 0 {name=l67 lab=STRESS}
C {devices/lab_pin.sym} -1080 50 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} -1080 20 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} -680 -230 0 0 {name=l70 lab=VREF}
C {devices/lab_pin.sym} -680 -170 0 0 {name=l71 lab=REFTAP}
C {devices/lab_pin.sym} -700 -200 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} -680 -130 0 0 {name=l73 lab=REFTAP}
C {devices/lab_pin.sym} -680 -70 0 0 {name=l74 lab=REFFOOT}
C {devices/lab_pin.sym} -700 -100 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} -680 -10 0 0 {name=l76 lab=REFFOOT}
C {devices/lab_pin.sym} -720 20 0 0 {name=l77 lab=STRESS}
C {devices/lab_pin.sym} -680 50 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -680 20 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l80 lab=GATE}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l82 lab=VDDA}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 250 -230 0 0 {name=l84 lab=VDDA}
C {devices/lab_pin.sym} 250 -170 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l86 lab=VDDA}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 250 -80 0 0 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 250 -20 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1920 -470 0 0 {name=l90 lab=VDDA}
C {devices/lab_pin.sym} 1880 -440 0 0 {name=l91 lab=BIAS}
C {devices/lab_pin.sym} 1920 -410 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1920 -440 0 0 {name=l93 lab=VSS}
