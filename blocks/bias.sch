v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errand-bridge bias: cascoded mirrors from IREF (1.0 uA sunk by the bench). Not self-biased.} -400 -760 0 0 0.4 0.4 {}
T {PMOS unit W1/L4 (~71 nA, moderate inversion); a 1 uA branch is 14 units. NMOS unit W4/L4 carries 1 uA.} -400 -720 0 0 0.3 0.3 {}
T {Cascodes: PMOS W1/L1, NMOS W4/L1, same multiplicity as the device they sit on.} -400 -690 0 0 0.3 0.3 {}
T {MP0/MPC0: IREF input, wide-swing: MP0's gate on the cascode's drain. 14 units = 1 uA.} 0 -460 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=NULLPH}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=IB_CIN}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=IB_COUT}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=IB_CMP}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=IB_NCMP}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=IS_X}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=IS_REC}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=I_REP}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=I_TR}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=IS_F}
C {iopin.sym} -400 -210 0 0 {name=p14 lab=I_DAC}
C {iopin.sym} -400 -180 0 0 {name=p15 lab=I_OFS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP0 W=1 L=4 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=pa0}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPC0 W=1 L=1 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=pa0}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=VPC}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=IREF}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VDD}
T {MP1/MPC1: 1 uA copy into the NMOS reference MN0/MNC0.} 200 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP1 W=1 L=4 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 220 -370 0 1 {name=l11 lab=pa1}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPC1 W=1 L=1 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l13 lab=pa1}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=VPC}
C {lab_pin.sym} 220 -270 0 1 {name=l15 lab=VN}
C {lab_pin.sym} 220 -300 0 1 {name=l16 lab=VDD}
T {MNC0/MN0: NMOS reference, wide-swing: MN0's gate on the cascode's drain (VN).} 200 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MNC0 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l17 lab=VN}
C {lab_pin.sym} 180 -140 0 0 {name=l18 lab=VNC}
C {lab_pin.sym} 220 -110 0 1 {name=l19 lab=na0}
C {lab_pin.sym} 220 -140 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MN0 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l21 lab=na0}
C {lab_pin.sym} 180 -40 0 0 {name=l22 lab=VN}
C {lab_pin.sym} 220 -10 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -40 0 1 {name=l24 lab=VSS}
T {MP2/MPC2 feed 1 uA into MNB: VNC = VGS(MNB), W1/L8, puts ~0.15 V across the NMOS mirror devices.} 400 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP2 W=1 L=4 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 420 -370 0 1 {name=l27 lab=pa2}
C {lab_pin.sym} 420 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPC2 W=1 L=1 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l29 lab=pa2}
C {lab_pin.sym} 380 -300 0 0 {name=l30 lab=VPC}
C {lab_pin.sym} 420 -270 0 1 {name=l31 lab=VNC}
C {lab_pin.sym} 420 -300 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MNB W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l33 lab=VNC}
C {lab_pin.sym} 380 -40 0 0 {name=l34 lab=VNC}
C {lab_pin.sym} 420 -10 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 -40 0 1 {name=l36 lab=VSS}
T {MPB: VPC = VDD - VSG(MPB), W1/L3, fed 1 uA by MNP; ~0.2 V across the PMOS mirror devices.} 600 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPB W=1 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l38 lab=VPC}
C {lab_pin.sym} 620 -370 0 1 {name=l39 lab=VPC}
C {lab_pin.sym} 620 -400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MNP W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l45 lab=VPC}
C {lab_pin.sym} 580 -40 0 0 {name=l46 lab=vn0}
C {lab_pin.sym} 620 -10 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 -40 0 1 {name=l48 lab=VSS}
T {Start: MPX/MNX0 are a plain (uncascoded) copy of IREF that feeds MNP, so VPC never waits on the cascoded branches: with VPC high and no current, the bench's IREF sink pulls MP0's gate down, MPX turns on, and MNP pulls VPC into place.} 800 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPX W=1 L=4 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l114 lab=IREF}
C {lab_pin.sym} 820 -370 0 1 {name=l115 lab=vn0}
C {lab_pin.sym} 820 -400 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=MNX0 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l117 lab=vn0}
C {lab_pin.sym} 780 -40 0 0 {name=l118 lab=vn0}
C {lab_pin.sym} 820 -10 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 -40 0 1 {name=l120 lab=VSS}
T {NMOS cascoded sinks, one instance each (own mismatch draw): 1 uA at W4. IS_X and IS_REC are the matched pair (R5): Is = 5 uA, W20 in 5 fingers of the unit, which keeps the output conveyor's X stage fast at rest (T held within ~12 mV pp at a 500 kHz crossover).} 0 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNC1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l49 lab=IB_CIN}
C {lab_pin.sym} -20 200 0 0 {name=l50 lab=VNC}
C {lab_pin.sym} 20 230 0 1 {name=l51 lab=nb1}
C {lab_pin.sym} 20 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l53 lab=nb1}
C {lab_pin.sym} -20 300 0 0 {name=l54 lab=VN}
C {lab_pin.sym} 20 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNC2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l57 lab=IB_COUT}
C {lab_pin.sym} 180 200 0 0 {name=l58 lab=VNC}
C {lab_pin.sym} 220 230 0 1 {name=l59 lab=nb2}
C {lab_pin.sym} 220 200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l61 lab=nb2}
C {lab_pin.sym} 180 300 0 0 {name=l62 lab=VN}
C {lab_pin.sym} 220 330 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNC3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l65 lab=IB_CMP}
C {lab_pin.sym} 380 200 0 0 {name=l66 lab=VNC}
C {lab_pin.sym} 420 230 0 1 {name=l67 lab=nb3}
C {lab_pin.sym} 420 200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l69 lab=nb3}
C {lab_pin.sym} 380 300 0 0 {name=l70 lab=VN}
C {lab_pin.sym} 420 330 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNC4 W=20 L=1 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l73 lab=IS_X}
C {lab_pin.sym} 580 200 0 0 {name=l74 lab=VNC}
C {lab_pin.sym} 620 230 0 1 {name=l75 lab=nb4}
C {lab_pin.sym} 620 200 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN4 W=20 L=4 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l77 lab=nb4}
C {lab_pin.sym} 580 300 0 0 {name=l78 lab=VN}
C {lab_pin.sym} 620 330 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNC5 W=20 L=1 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l81 lab=IS_REC}
C {lab_pin.sym} 780 200 0 0 {name=l82 lab=VNC}
C {lab_pin.sym} 820 230 0 1 {name=l83 lab=nb5}
C {lab_pin.sym} 820 200 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN5 W=20 L=4 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l85 lab=nb5}
C {lab_pin.sym} 780 300 0 0 {name=l86 lab=VN}
C {lab_pin.sym} 820 330 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l88 lab=VSS}
T {PMOS cascoded sources of the one unit (71 nA), so C0 tracks over corners: I_REP = IB/2 into the replica (1 unit); I_DAC = 10 I_LSB into the DAC diode (3 units: I_LSB 21 nA, a 1.35 uA span; 7 nA with 1 unit left the Z rest-current spread outside the window, code 0 at tt sample 3); I_OFS into VREC (7 units, 0.5 uA), a standing current that puts the reset code C0 = 30 mid-range, so the trim reaches rest errors of either sign.} 0 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP6 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l90 lab=IREF}
C {lab_pin.sym} 20 530 0 1 {name=l91 lab=pa6}
C {lab_pin.sym} 20 500 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPC6 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l93 lab=pa6}
C {lab_pin.sym} -20 600 0 0 {name=l94 lab=VPC}
C {lab_pin.sym} 20 630 0 1 {name=l95 lab=repb}
C {lab_pin.sym} 20 600 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MP7 W=1 L=4 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l98 lab=IREF}
C {lab_pin.sym} 220 530 0 1 {name=l99 lab=pa7}
C {lab_pin.sym} 220 500 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPC7 W=1 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l101 lab=pa7}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=VPC}
C {lab_pin.sym} 220 630 0 1 {name=l103 lab=I_DAC}
C {lab_pin.sym} 220 600 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MP8 W=1 L=4 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 380 700 0 0 {name=l122 lab=IREF}
C {lab_pin.sym} 420 730 0 1 {name=l123 lab=pa8}
C {lab_pin.sym} 420 700 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPC8 W=1 L=1 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l125 lab=pa8}
C {lab_pin.sym} 380 800 0 0 {name=l126 lab=VPC}
C {lab_pin.sym} 420 830 0 1 {name=l127 lab=I_OFS}
C {lab_pin.sym} 420 800 0 1 {name=l128 lab=VDD}
T {Estimated wire loads} 400 460 0 0 0.25 0.25 {}
C {capa.sym} 400 560 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 400 530 0 0 {name=l105 lab=VN}
C {lab_pin.sym} 400 590 0 0 {name=l106 lab=VSS}
C {capa.sym} 500 560 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 500 530 0 0 {name=l107 lab=IREF}
C {lab_pin.sym} 500 590 0 0 {name=l108 lab=VSS}
C {capa.sym} 600 560 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 600 530 0 0 {name=l109 lab=VNC}
C {lab_pin.sym} 600 590 0 0 {name=l110 lab=VSS}
C {capa.sym} 700 560 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 700 530 0 0 {name=l111 lab=VPC}
C {lab_pin.sym} 700 590 0 0 {name=l112 lab=VSS}
T {Replica bias I_REP: the unit leg MP6/MPC6 (71 nA = IB/2) through MSWB, on while NULLPH = 0; in the null phase (NULLPH = 1) MSWB opens and MSWA passes the small leg MPA1..MPA18, a series stack of 18 units (~4.6 nA, 1/15.6 of the unit leg in moderate inversion, blk_bias at tt), so the bridge runs at IB/16 and its diodes' own mismatch fakes no offset. Switches at L 0.5: at 71 nA they drop under 1 mV.} 1000 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MSWB W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l1001 lab=repb}
C {lab_pin.sym} 980 500 0 0 {name=l1002 lab=NULLPH}
C {lab_pin.sym} 1020 530 0 1 {name=l1003 lab=I_REP}
C {lab_pin.sym} 1020 500 0 1 {name=l1004 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MSWA W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l1005 lab=repa}
C {lab_pin.sym} 980 600 0 0 {name=l1006 lab=NULLPHB}
C {lab_pin.sym} 1020 630 0 1 {name=l1007 lab=I_REP}
C {lab_pin.sym} 1020 600 0 1 {name=l1008 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MINP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l1009 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l1010 lab=NULLPH}
C {lab_pin.sym} 1220 530 0 1 {name=l1011 lab=NULLPHB}
C {lab_pin.sym} 1220 500 0 1 {name=l1012 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MINN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l1013 lab=NULLPHB}
C {lab_pin.sym} 1180 600 0 0 {name=l1014 lab=NULLPH}
C {lab_pin.sym} 1220 630 0 1 {name=l1015 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l1016 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPA1 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l1017 lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=l1018 lab=IREF}
C {lab_pin.sym} 1420 530 0 1 {name=l1019 lab=ra1}
C {lab_pin.sym} 1420 500 0 1 {name=l1020 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MPA2 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l1021 lab=ra1}
C {lab_pin.sym} 1480 500 0 0 {name=l1022 lab=IREF}
C {lab_pin.sym} 1520 530 0 1 {name=l1023 lab=ra2}
C {lab_pin.sym} 1520 500 0 1 {name=l1024 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MPA3 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l1025 lab=ra2}
C {lab_pin.sym} 1580 500 0 0 {name=l1026 lab=IREF}
C {lab_pin.sym} 1620 530 0 1 {name=l1027 lab=ra3}
C {lab_pin.sym} 1620 500 0 1 {name=l1028 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=MPA4 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l1029 lab=ra3}
C {lab_pin.sym} 1680 500 0 0 {name=l1030 lab=IREF}
C {lab_pin.sym} 1720 530 0 1 {name=l1031 lab=ra4}
C {lab_pin.sym} 1720 500 0 1 {name=l1032 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MPA5 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l1033 lab=ra4}
C {lab_pin.sym} 1780 500 0 0 {name=l1034 lab=IREF}
C {lab_pin.sym} 1820 530 0 1 {name=l1035 lab=ra5}
C {lab_pin.sym} 1820 500 0 1 {name=l1036 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 500 0 0 {name=MPA6 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l1037 lab=ra5}
C {lab_pin.sym} 1880 500 0 0 {name=l1038 lab=IREF}
C {lab_pin.sym} 1920 530 0 1 {name=l1039 lab=ra6}
C {lab_pin.sym} 1920 500 0 1 {name=l1040 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MPA7 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l1041 lab=ra6}
C {lab_pin.sym} 1980 500 0 0 {name=l1042 lab=IREF}
C {lab_pin.sym} 2020 530 0 1 {name=l1043 lab=ra7}
C {lab_pin.sym} 2020 500 0 1 {name=l1044 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MPA8 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l1045 lab=ra7}
C {lab_pin.sym} 2080 500 0 0 {name=l1046 lab=IREF}
C {lab_pin.sym} 2120 530 0 1 {name=l1047 lab=ra8}
C {lab_pin.sym} 2120 500 0 1 {name=l1048 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPA9 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l1049 lab=ra8}
C {lab_pin.sym} 1380 600 0 0 {name=l1050 lab=IREF}
C {lab_pin.sym} 1420 630 0 1 {name=l1051 lab=ra9}
C {lab_pin.sym} 1420 600 0 1 {name=l1052 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPA10 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l1053 lab=ra9}
C {lab_pin.sym} 1480 600 0 0 {name=l1054 lab=IREF}
C {lab_pin.sym} 1520 630 0 1 {name=l1055 lab=ra10}
C {lab_pin.sym} 1520 600 0 1 {name=l1056 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPA11 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l1057 lab=ra10}
C {lab_pin.sym} 1580 600 0 0 {name=l1058 lab=IREF}
C {lab_pin.sym} 1620 630 0 1 {name=l1059 lab=ra11}
C {lab_pin.sym} 1620 600 0 1 {name=l1060 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MPA12 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l1061 lab=ra11}
C {lab_pin.sym} 1680 600 0 0 {name=l1062 lab=IREF}
C {lab_pin.sym} 1720 630 0 1 {name=l1063 lab=ra12}
C {lab_pin.sym} 1720 600 0 1 {name=l1064 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MPA13 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l1065 lab=ra12}
C {lab_pin.sym} 1780 600 0 0 {name=l1066 lab=IREF}
C {lab_pin.sym} 1820 630 0 1 {name=l1067 lab=ra13}
C {lab_pin.sym} 1820 600 0 1 {name=l1068 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=MPA14 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l1069 lab=ra13}
C {lab_pin.sym} 1880 600 0 0 {name=l1070 lab=IREF}
C {lab_pin.sym} 1920 630 0 1 {name=l1071 lab=ra14}
C {lab_pin.sym} 1920 600 0 1 {name=l1072 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPA15 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l1073 lab=ra14}
C {lab_pin.sym} 1980 600 0 0 {name=l1074 lab=IREF}
C {lab_pin.sym} 2020 630 0 1 {name=l1075 lab=ra15}
C {lab_pin.sym} 2020 600 0 1 {name=l1076 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPA16 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l1077 lab=ra15}
C {lab_pin.sym} 2080 600 0 0 {name=l1078 lab=IREF}
C {lab_pin.sym} 2120 630 0 1 {name=l1079 lab=ra16}
C {lab_pin.sym} 2120 600 0 1 {name=l1080 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MPA17 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l1081 lab=ra16}
C {lab_pin.sym} 1380 700 0 0 {name=l1082 lab=IREF}
C {lab_pin.sym} 1420 730 0 1 {name=l1083 lab=ra17}
C {lab_pin.sym} 1420 700 0 1 {name=l1084 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MPA18 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l1085 lab=ra17}
C {lab_pin.sym} 1480 700 0 0 {name=l1086 lab=IREF}
C {lab_pin.sym} 1520 730 0 1 {name=l1087 lab=repa}
C {lab_pin.sym} 1520 700 0 1 {name=l1088 lab=VDD}
T {I_TR ~10 uA into the TR diode (140 units): TR = VREF + V_D(I_TR) runs one finger of the bridge diode at its full-scale current density. IS_F 5 uA into BT (70 units): the foot sink never passes through the bridge current's cusps (R18). Plain unit copies: their exact values set no gain.} 0 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP9 W=1 L=4 nf=1 mult=140 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l1089 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l1090 lab=IREF}
C {lab_pin.sym} 20 1030 0 1 {name=l1091 lab=pa9}
C {lab_pin.sym} 20 1000 0 1 {name=l1092 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPC9 W=1 L=1 nf=1 mult=140 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l1093 lab=pa9}
C {lab_pin.sym} -20 1100 0 0 {name=l1094 lab=VPC}
C {lab_pin.sym} 20 1130 0 1 {name=l1095 lab=I_TR}
C {lab_pin.sym} 20 1100 0 1 {name=l1096 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MP10 W=1 L=4 nf=1 mult=70 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l1097 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l1098 lab=IREF}
C {lab_pin.sym} 220 1030 0 1 {name=l1099 lab=pa10}
C {lab_pin.sym} 220 1000 0 1 {name=l1100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPC10 W=1 L=1 nf=1 mult=70 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l1101 lab=pa10}
C {lab_pin.sym} 180 1100 0 0 {name=l1102 lab=VPC}
C {lab_pin.sym} 220 1130 0 1 {name=l1103 lab=IS_F}
C {lab_pin.sym} 220 1100 0 1 {name=l1104 lab=VDD}
T {IB_NCMP: 1 uA sink for the null comparator, as IB_CMP.} 400 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNC6 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l1105 lab=IB_NCMP}
C {lab_pin.sym} 380 1000 0 0 {name=l1106 lab=VNC}
C {lab_pin.sym} 420 1030 0 1 {name=l1107 lab=nb6}
C {lab_pin.sym} 420 1000 0 1 {name=l1108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MN6 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l1109 lab=nb6}
C {lab_pin.sym} 380 1100 0 0 {name=l1110 lab=VN}
C {lab_pin.sym} 420 1130 0 1 {name=l1111 lab=VSS}
C {lab_pin.sym} 420 1100 0 1 {name=l1112 lab=VSS}
