v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccii_in: class-AB CCII, folded-cascode error amp (PMOS pair), Monticelli class-AB X stage, cascoded Z+ / Z- copies, SHORT mux at Y, R1 X to VCM} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=VIN}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=VCM}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=SHORT}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=X}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=XS}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=ZP}
C {iopin.sym} -400 -260 0 0 {name=p9 lab=ZN}
C {iopin.sym} -400 -230 0 0 {name=p10 lab=IBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB0 W=8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MB0: IBIAS diode, 1 uA; W/L 4 (4 um fingers) keeps its copies' Vsd(sat) near 0.1 V} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPT W=32 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=TAILC}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {MPT: tail 3.7 uA, 4 x MB0 (same fingers) at Vsd 0.18-0.21 V under its cascode MPTC} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPBNS W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VNS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {MPBNS: 0.5 uA into the VNS diode: one finger of MB0} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPBCN W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VCN}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {MPBCN: 0.5 uA into the VCN cascode-bias pair: one finger of MB0} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPBCN2 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VCN2}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {MPBCN2: 0.5 uA into the VCN2 cascode-bias pair: one finger of MB0} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPBBN W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VBN}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {MPBBN: 0.5 uA into the VBN translinear stack: one finger of MB0} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNNS W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=VNS}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=VNS}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {MNNS: VNS diode, 0.5 uA; one 2 um finger of the folding sinks, L 20 as they} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3 W=9.3 L=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=F1}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=VNS}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
T {MN3: folding sink 2.37 uA (W 9.3 against MNNS's 2) at Vds 0.33 V: 1.85 uA of the pair plus 0.52 uA of cascode; L 20 for low gm/I, 186 um2 for matching} 340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN4 W=9.3 L=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=F2}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=VNS}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {MN4: folding sink, MN3's matched partner (separate instance)} 740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNBCP2 W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=VCP2}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=VNS}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
T {MNBCP2: 0.5 uA sink for the VCP2 pair: one finger of MN3} 1140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNBBP W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=VBP}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=VNS}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
T {MNBBP: 0.5 uA sink for the VBP stack: one finger of MN3} 1540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MP1 W=240 L=2.5 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=XS}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=F1}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=TAIL}
T {MP1: input pair (XS), 1.85 uA, W/L 96 near weak inversion (gm 36 uS); 600 um2 each: 0.68 mV of pair mismatch sigma, most of the 0.6 mV offset sigma (150 samples)} 1940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP2 W=240 L=2.5 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=F2}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=TAIL}
T {MP2: input pair (Y), MP1's matched partner; n-wells on TAIL} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN5 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=LG}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=VCN}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=F1}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VSS}
T {MN5: folded cascode, 0.5 uA, weak inversion} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN6 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=B}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=F2}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VSS}
T {MN6: folded cascode of the direct path into B: half of F2's current (W 2); MN6A takes the other half into A} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MP7 W=120 L=10 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=LG}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=LG}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VDD}
T {MP7: top mirror diode, 0.52 uA at W/L 12, deep weak inversion, so that MP8 saturates in the 0.19 V above A when fast and hot (at W/L 4 MP8 fell 1% short there: 0.2 mV of systematic offset); 1200 um2; speed no longer matters, MP8's gate is filtered} 1140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MP8 W=120 L=10 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=LGF}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=A}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VDD}
T {MP8: top mirror output into A, MP7's matched partner; its gate LGF is LG low-passed by RF1..RF12 and CF, so the mirror works below 0.8 kHz (ss_cold) to 5 kHz (ff_hot) only} 1540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MPF W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l69 lab=A}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 2020 630 0 1 {name=l71 lab=B}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=VDD}
T {MPF: floating class-AB pair (Monticelli), PMOS half: with MPX and MPB1/MPB2 a translinear loop; W 1 as the pair now carries 0.25 uA (MN6A takes the rest), X-stage rest current 2.9 uA} 1940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNF W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=A}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=B}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VSS}
T {MNF: floating class-AB pair, NMOS half: with MNX and MNB1/MNB2; W 1 as MPF} -60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MPB1 W=13.2 L=0.5 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=PB1}
C {lab_pin.sym} 420 930 0 1 {name=l79 lab=PB1}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=VDD}
T {MPB1: VBP stack: MPX-type at W/L 26 against MPX's 60 sets the X-stage rest current (2.9 uA at tt, 2.1 ss_cold, 4.4 ff_hot)} 340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MPB2 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l81 lab=PB1}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 820 930 0 1 {name=l83 lab=VBP}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=VDD}
T {MPB2: VBP stack: replica of MPF} 740 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNB1 W=8.75 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l85 lab=NB1}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=NB1}
C {lab_pin.sym} 1220 930 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=VSS}
T {MNB1: VBN stack: MNX-type at W/L 17.5 against MNX's 40 sets the rest current with MPB1} 1140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNB2 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l89 lab=VBN}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 1620 930 0 1 {name=l91 lab=NB1}
C {lab_pin.sym} 1620 900 0 1 {name=l92 lab=VSS}
T {MNB2: VBN stack: replica of MNF} 1540 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MNC1T W=0.5 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l93 lab=VCN}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=VCN}
C {lab_pin.sym} 2020 930 0 1 {name=l95 lab=C1S}
C {lab_pin.sym} 2020 900 0 1 {name=l96 lab=VSS}
T {MNC1T: VCN: W/L 1/16, 0.1 V more Vgs than MN5/MN6, lifts F1/F2 to 0.33 V so that MN3/MN4 saturate (their near-triode drain capacitance made a 5 MHz pole at F2)} 1940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNC1B W=0.5 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=C1S}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=VCN}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
T {MNC1B: VCN: triode, W/L 1/16; with MNC1T sets F1/F2 near 0.33 V (B stays 0.13 V above F2 at full source current, fast and hot)} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNC2T W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l101 lab=VCN2}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=VCN2}
C {lab_pin.sym} 420 1230 0 1 {name=l103 lab=C2S}
C {lab_pin.sym} 420 1200 0 1 {name=l104 lab=VSS}
T {MNC2T: VCN2: the NMOS X/Z cascodes near their full-current density} 340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNC2B W=0.5 L=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l105 lab=C2S}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=VCN2}
C {lab_pin.sym} 820 1230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l108 lab=VSS}
T {MNC2B: VCN2: triode, W/L 1/10: NMOS X/Z devices get Vds 0.13 V at full current, 0.22 V at rest} 740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MPC2T W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l109 lab=C2P}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=VCP2}
C {lab_pin.sym} 1220 1230 0 1 {name=l111 lab=VCP2}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 lab=VDD}
T {MPC2T: VCP2: the PMOS X/Z cascodes near their full-current density} 1140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MPC2B W=0.5 L=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=VCP2}
C {lab_pin.sym} 1620 1230 0 1 {name=l115 lab=C2P}
C {lab_pin.sym} 1620 1200 0 1 {name=l116 lab=VDD}
T {MPC2B: VCP2: triode, W/L 1/10: PMOS X/Z devices get Vsd 0.28 V at full current, 0.40 V at rest} 1540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=MPX W=30 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=A}
C {lab_pin.sym} 2020 1230 0 1 {name=l119 lab=PX}
C {lab_pin.sym} 2020 1200 0 1 {name=l120 lab=VDD}
T {MPX: X stage source, 23 uA peak: W/L 60 for 0.4 V with its cascode at 1.62 V; L 0.5 keeps A light} 1940 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MPXC W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l121 lab=PX}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=VCP2}
C {lab_pin.sym} 20 1530 0 1 {name=l123 lab=X}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=VDD}
T {MPXC: cascode of MPX: W 40 keeps a Z output under 30 fF, L 1 for a flat copy} -60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNX W=20 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l125 lab=NX}
C {lab_pin.sym} 380 1500 0 0 {name=l126 lab=B}
C {lab_pin.sym} 420 1530 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l128 lab=VSS}
T {MNX: X stage sink, 23 uA peak: W/L 40 so that sink and cascode fit in 0.25 V; L 0.5 keeps B light} 340 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNXC W=30 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l129 lab=X}
C {lab_pin.sym} 780 1500 0 0 {name=l130 lab=VCN2}
C {lab_pin.sym} 820 1530 0 1 {name=l131 lab=NX}
C {lab_pin.sym} 820 1500 0 1 {name=l132 lab=VSS}
T {MNXC: cascode of MNX: W 30 keeps a Z output under 30 fF, L 1 for a flat copy} 740 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MPZP W=30 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=A}
C {lab_pin.sym} 1220 1530 0 1 {name=l135 lab=PZP}
C {lab_pin.sym} 1220 1500 0 1 {name=l136 lab=VDD}
T {MPZP: Z+ source: copy of MPX (separate instance)} 1140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=MPZPC W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l137 lab=PZP}
C {lab_pin.sym} 1580 1500 0 0 {name=l138 lab=VCP2}
C {lab_pin.sym} 1620 1530 0 1 {name=l139 lab=ZP}
C {lab_pin.sym} 1620 1500 0 1 {name=l140 lab=VDD}
T {MPZPC: cascode of MPZP: W 40 keeps a Z output under 30 fF, L 1 for a flat copy} 1540 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNZP W=20 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l141 lab=NZP}
C {lab_pin.sym} 1980 1500 0 0 {name=l142 lab=B}
C {lab_pin.sym} 2020 1530 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l144 lab=VSS}
T {MNZP: Z+ sink: copy of MNX (separate instance)} 1940 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNZPC W=30 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=ZP}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=VCN2}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=NZP}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=VSS}
T {MNZPC: cascode of MNZP: W 30 keeps a Z output under 30 fF, L 1 for a flat copy} -60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MPH W=30 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 380 1800 0 0 {name=l150 lab=A}
C {lab_pin.sym} 420 1830 0 1 {name=l151 lab=PH}
C {lab_pin.sym} 420 1800 0 1 {name=l152 lab=VDD}
T {MPH: Z- helper: copy of MPX into the HN diode} 340 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=MPHC W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l153 lab=PH}
C {lab_pin.sym} 780 1800 0 0 {name=l154 lab=VCP2}
C {lab_pin.sym} 820 1830 0 1 {name=l155 lab=HN}
C {lab_pin.sym} 820 1800 0 1 {name=l156 lab=VDD}
T {MPHC: cascode of MPH: W 40 keeps a Z output under 30 fF, L 1 for a flat copy} 740 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNHDC W=30 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l157 lab=HN}
C {lab_pin.sym} 1180 1800 0 0 {name=l158 lab=VCN2}
C {lab_pin.sym} 1220 1830 0 1 {name=l159 lab=NHD}
C {lab_pin.sym} 1220 1800 0 1 {name=l160 lab=VSS}
T {MNHDC: cascode of the HN diode, as MNZNC} 1140 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MNHD W=40 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l161 lab=NHD}
C {lab_pin.sym} 1580 1800 0 0 {name=l162 lab=HN}
C {lab_pin.sym} 1620 1830 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=l164 lab=VSS}
T {MNHD: HN diode (gate on its cascode's drain): MNX's W/L at L 1, off the loop's nodes, for a flat copy} 1540 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MNZN W=40 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l165 lab=NZN}
C {lab_pin.sym} 1980 1800 0 0 {name=l166 lab=HN}
C {lab_pin.sym} 2020 1830 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2020 1800 0 1 {name=l168 lab=VSS}
T {MNZN: Z- sink: mirror of MNHD} 1940 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MNZNC W=30 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l169 lab=ZN}
C {lab_pin.sym} -20 2100 0 0 {name=l170 lab=VCN2}
C {lab_pin.sym} 20 2130 0 1 {name=l171 lab=NZN}
C {lab_pin.sym} 20 2100 0 1 {name=l172 lab=VSS}
T {MNZNC: cascode of MNZN: W 30 keeps a Z output under 30 fF, L 1 for a flat copy} -60 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MNH W=20 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l173 lab=NH}
C {lab_pin.sym} 380 2100 0 0 {name=l174 lab=B}
C {lab_pin.sym} 420 2130 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 420 2100 0 1 {name=l176 lab=VSS}
T {MNH: Z- helper: copy of MNX out of the HP diode} 340 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MNHC W=30 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l177 lab=HP}
C {lab_pin.sym} 780 2100 0 0 {name=l178 lab=VCN2}
C {lab_pin.sym} 820 2130 0 1 {name=l179 lab=NH}
C {lab_pin.sym} 820 2100 0 1 {name=l180 lab=VSS}
T {MNHC: cascode of MNH: W 30 keeps a Z output under 30 fF, L 1 for a flat copy} 740 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=MPHDC W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l181 lab=PHD}
C {lab_pin.sym} 1180 2100 0 0 {name=l182 lab=VCP2}
C {lab_pin.sym} 1220 2130 0 1 {name=l183 lab=HP}
C {lab_pin.sym} 1220 2100 0 1 {name=l184 lab=VDD}
T {MPHDC: cascode of the HP diode, as MPZNC} 1140 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=MPHD W=60 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1580 2100 0 0 {name=l186 lab=HP}
C {lab_pin.sym} 1620 2130 0 1 {name=l187 lab=PHD}
C {lab_pin.sym} 1620 2100 0 1 {name=l188 lab=VDD}
T {MPHD: HP diode: regular-Vt PMOS so that its Vsg leaves room for its cascode when fast and hot; W/L 60, L 1 for a flat copy} 1540 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=MPZN W=60 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1980 2100 0 0 {name=l190 lab=HP}
C {lab_pin.sym} 2020 2130 0 1 {name=l191 lab=PZN}
C {lab_pin.sym} 2020 2100 0 1 {name=l192 lab=VDD}
T {MPZN: Z- source: mirror of MPHD} 1940 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MPZNC W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l193 lab=PZN}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=VCP2}
C {lab_pin.sym} 20 2430 0 1 {name=l195 lab=ZN}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=VDD}
T {MPZNC: cascode of MPZN: W 40 keeps a Z output under 30 fF, L 1 for a flat copy} -60 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MINP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 380 2400 0 0 {name=l198 lab=SHORT}
C {lab_pin.sym} 420 2430 0 1 {name=l199 lab=SHB}
C {lab_pin.sym} 420 2400 0 1 {name=l200 lab=VDD}
T {MINP: inverter for SHORT's complement, minimum size} 340 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MINN W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l201 lab=SHB}
C {lab_pin.sym} 780 2400 0 0 {name=l202 lab=SHORT}
C {lab_pin.sym} 820 2430 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 820 2400 0 1 {name=l204 lab=VSS}
T {MINN: inverter, NMOS half} 740 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MTN1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l205 lab=VIN}
C {lab_pin.sym} 1180 2400 0 0 {name=l206 lab=SHB}
C {lab_pin.sym} 1220 2430 0 1 {name=l207 lab=Y}
C {lab_pin.sym} 1220 2400 0 1 {name=l208 lab=VSS}
T {MTN1: VIN gate (on at SHORT = 0): a few kOhm into the pair's gate, pole far above 10 MHz} 1140 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2400 0 0 {name=MTP1 W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l209 lab=Y}
C {lab_pin.sym} 1580 2400 0 0 {name=l210 lab=SHORT}
C {lab_pin.sym} 1620 2430 0 1 {name=l211 lab=VIN}
C {lab_pin.sym} 1620 2400 0 1 {name=l212 lab=VDD}
T {MTP1: VIN gate, PMOS half} 1540 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MTN2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l213 lab=VCM}
C {lab_pin.sym} 1980 2400 0 0 {name=l214 lab=SHORT}
C {lab_pin.sym} 2020 2430 0 1 {name=l215 lab=Y}
C {lab_pin.sym} 2020 2400 0 1 {name=l216 lab=VSS}
T {MTN2: VCM gate (on at SHORT = 1)} 1940 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2700 0 0 {name=MTP2 W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l217 lab=Y}
C {lab_pin.sym} -20 2700 0 0 {name=l218 lab=SHB}
C {lab_pin.sym} 20 2730 0 1 {name=l219 lab=VCM}
C {lab_pin.sym} 20 2700 0 1 {name=l220 lab=VDD}
T {MTP2: VCM gate, PMOS half} -60 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3200 0 0 {name=R1 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3170 0 0 {name=l221 lab=X}
C {lab_pin.sym} 0 3230 0 0 {name=l222 lab=VCM}
C {lab_pin.sym} -20 3200 0 0 {name=l223 lab=VSS}
T {R1: 10.0 kOhm at tt (379 + 324.8 L Ohm), X to VCM: I = (VIN - VCM)/R1, 20 uA at 200 mV} -60 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3200 0 0 {name=CCB model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3170 0 0 {name=l224 lab=XCB}
C {lab_pin.sym} 400 3230 0 0 {name=l225 lab=B}
T {CCB: about 88 fF, Miller compensation X to B through RZB; with CCA (X to A) sets the loop's unity gain: 3.7 to 4.7 MHz at rest, 7 to 9 MHz at full current, loop PM 47 deg or more; more Miller droops the rest response at 1 MHz, less peaks the full-current one} 340 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3200 0 0 {name=CAB model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 3170 0 0 {name=l226 lab=A}
C {lab_pin.sym} 800 3230 0 0 {name=l227 lab=B}
T {CAB: about 0.13 pF, joins A and B above the floating pair's corner; small, as it loads the conducting side at full current and both nodes now get signal directly (MN6A, MN6)} 740 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 3200 0 0 {name=RZB W=1 L=175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 3170 0 0 {name=l228 lab=X}
C {lab_pin.sym} 2400 3230 0 0 {name=l229 lab=XCB}
C {lab_pin.sym} 2380 3200 0 0 {name=l230 lab=VSS}
T {RZB: 57 kOhm in series with CCA and CCB (shared): a left-half-plane zero near 16 MHz that buys the phase lost to X and F2} 2340 3260 0 0 0.2 0.2 {}
C {capa.sym} 0 3500 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 0 3470 0 0 {name=l231 lab=X}
C {lab_pin.sym} 0 3530 0 0 {name=l232 lab=VSS}
C {capa.sym} 400 3500 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 400 3470 0 0 {name=l233 lab=A}
C {lab_pin.sym} 400 3530 0 0 {name=l234 lab=VSS}
C {capa.sym} 800 3500 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 800 3470 0 0 {name=l235 lab=B}
C {lab_pin.sym} 800 3530 0 0 {name=l236 lab=VSS}
C {capa.sym} 1200 3500 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 1200 3470 0 0 {name=l237 lab=LG}
C {lab_pin.sym} 1200 3530 0 0 {name=l238 lab=VSS}
C {capa.sym} 1600 3500 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 1600 3470 0 0 {name=l239 lab=F1}
C {lab_pin.sym} 1600 3530 0 0 {name=l240 lab=VSS}
C {capa.sym} 2000 3500 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 2000 3470 0 0 {name=l241 lab=F2}
C {lab_pin.sym} 2000 3530 0 0 {name=l242 lab=VSS}
C {capa.sym} 0 3700 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 0 3670 0 0 {name=l243 lab=TAIL}
C {lab_pin.sym} 0 3730 0 0 {name=l244 lab=VSS}
C {capa.sym} 400 3700 0 0 {name=CW8 m=1 value=3f}
C {lab_pin.sym} 400 3670 0 0 {name=l245 lab=Y}
C {lab_pin.sym} 400 3730 0 0 {name=l246 lab=VSS}
C {capa.sym} 800 3700 0 0 {name=CW9 m=1 value=3f}
C {lab_pin.sym} 800 3670 0 0 {name=l247 lab=HN}
C {lab_pin.sym} 800 3730 0 0 {name=l248 lab=VSS}
C {capa.sym} 1200 3700 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 1200 3670 0 0 {name=l249 lab=HP}
C {lab_pin.sym} 1200 3730 0 0 {name=l250 lab=VSS}
T {CW1..CW12: estimated wire loads on the inner nets, until the block is drawn} 0 3900 0 0 0.2 0.2 {}
T {Second round: direct half split into A and B, filtered mirror, cascoded tail, Miller caps to both A and B} 0 4050 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4200 0 0 {name=MN6A W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l251 lab=A}
C {lab_pin.sym} -20 4200 0 0 {name=l252 lab=VCN}
C {lab_pin.sym} 20 4230 0 1 {name=l253 lab=F2}
C {lab_pin.sym} 20 4200 0 1 {name=l254 lab=VSS}
T {MN6A: the other half of F2's cascode, into A: the direct (fast) signal reaches both gates of the X stage, so no side waits on the floating pair} -60 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 4200 0 0 {name=MPTC W=64 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 4170 0 1 {name=l255 lab=TAILC}
C {lab_pin.sym} 380 4200 0 0 {name=l256 lab=VCT}
C {lab_pin.sym} 420 4230 0 1 {name=l257 lab=TAIL}
C {lab_pin.sym} 420 4200 0 1 {name=l258 lab=VDD}
T {MPTC: tail cascode, W/L 32 in weak inversion (Vsd 0.12 V is enough at ss_cold, Y 0.8 V): the tail's output conductance would put 0.9% of the common mode into B once the mirror is filtered} 340 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 4200 0 0 {name=MPCT W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 4170 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 780 4200 0 0 {name=l260 lab=VCT}
C {lab_pin.sym} 820 4230 0 1 {name=l261 lab=VCT}
C {lab_pin.sym} 820 4200 0 1 {name=l262 lab=VDD}
T {MPCT: VCT diode, 0.5 uA at W/L 1/4: its Vsg is MPTC's plus 0.18-0.21 V for MPT} 740 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4200 0 0 {name=MNBCT W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 4170 0 1 {name=l263 lab=VCT}
C {lab_pin.sym} 1180 4200 0 0 {name=l264 lab=VNS}
C {lab_pin.sym} 1220 4230 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 1220 4200 0 1 {name=l266 lab=VSS}
T {MNBCT: 0.5 uA sink for the VCT diode: one finger of MNNS} 1140 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 4200 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 4170 0 0 {name=l267 lab=LGF}
C {lab_pin.sym} 1600 4230 0 0 {name=l268 lab=VDD}
T {CF: about 1.8 pF from LGF to VDD, MIM (no gate leakage: a MOS capacitor's leakage through RF set 0.3 mV of offset at ss_cold); with MP8's 3.3 pF and RF1..RF12 the mirror's corner is 0.8 kHz (ss_cold) to 5 kHz (ff_hot): the mirror's pole-zero pair sits where the loop gain is 50 dB or more} 1540 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 4200 0 0 {name=RF1 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 4170 0 1 {name=l271 lab=LG}
C {lab_pin.sym} 1980 4200 0 0 {name=l272 lab=VSS}
C {lab_pin.sym} 2020 4230 0 1 {name=l273 lab=LR1}
C {lab_pin.sym} 2020 4200 0 1 {name=l274 lab=VDD}
T {RF1: MOS resistor, low-Vt so that it stays on at ss_cold (LG 0.99 V), gate on VSS, no DC current: RF1..RF12 in series are 6.5 MOhm at ff_hot (LG 1.62 V), 11 at tt, 37 at ss_cold} 1940 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4500 0 0 {name=RF2 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4470 0 1 {name=l275 lab=LR1}
C {lab_pin.sym} -20 4500 0 0 {name=l276 lab=VSS}
C {lab_pin.sym} 20 4530 0 1 {name=l277 lab=LR2}
C {lab_pin.sym} 20 4500 0 1 {name=l278 lab=VDD}
T {RF2: as RF1} -60 4560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 4500 0 0 {name=RF3 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 4470 0 1 {name=l279 lab=LR2}
C {lab_pin.sym} 380 4500 0 0 {name=l280 lab=VSS}
C {lab_pin.sym} 420 4530 0 1 {name=l281 lab=LR3}
C {lab_pin.sym} 420 4500 0 1 {name=l282 lab=VDD}
T {RF3: as RF1} 340 4560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 4500 0 0 {name=RF4 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 4470 0 1 {name=l283 lab=LR3}
C {lab_pin.sym} 780 4500 0 0 {name=l284 lab=VSS}
C {lab_pin.sym} 820 4530 0 1 {name=l285 lab=LR4}
C {lab_pin.sym} 820 4500 0 1 {name=l286 lab=VDD}
T {RF4: as RF1} 740 4560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 4500 0 0 {name=RF5 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 4470 0 1 {name=l287 lab=LR4}
C {lab_pin.sym} 1180 4500 0 0 {name=l288 lab=VSS}
C {lab_pin.sym} 1220 4530 0 1 {name=l289 lab=LR5}
C {lab_pin.sym} 1220 4500 0 1 {name=l290 lab=VDD}
T {RF5: as RF1} 1140 4560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 4500 0 0 {name=RF6 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 4470 0 1 {name=l291 lab=LR5}
C {lab_pin.sym} 1580 4500 0 0 {name=l292 lab=VSS}
C {lab_pin.sym} 1620 4530 0 1 {name=l293 lab=LR6}
C {lab_pin.sym} 1620 4500 0 1 {name=l294 lab=VDD}
T {RF6: as RF1} 1540 4560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4800 0 0 {name=CCA model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 0 {name=l295 lab=XCB}
C {lab_pin.sym} 0 4830 0 0 {name=l296 lab=A}
T {CCA: about 88 fF, Miller compensation X to A through RZB, CCB's partner: each X-stage gate gets the same local feedback} -60 4860 0 0 0.2 0.2 {}
C {capa.sym} 400 4800 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 400 4770 0 0 {name=l297 lab=LGF}
C {lab_pin.sym} 400 4830 0 0 {name=l298 lab=VSS}
C {capa.sym} 800 4800 0 0 {name=CW12 m=1 value=3f}
C {lab_pin.sym} 800 4770 0 0 {name=l299 lab=TAILC}
C {lab_pin.sym} 800 4830 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 4800 0 0 {name=RF7 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 4770 0 1 {name=l301 lab=LR6}
C {lab_pin.sym} 1980 4800 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 2020 4830 0 1 {name=l303 lab=LR7}
C {lab_pin.sym} 2020 4800 0 1 {name=l304 lab=VDD}
T {RF7: as RF1} 1940 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5100 0 0 {name=RF8 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5070 0 1 {name=l305 lab=LR7}
C {lab_pin.sym} -20 5100 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 20 5130 0 1 {name=l307 lab=LR8}
C {lab_pin.sym} 20 5100 0 1 {name=l308 lab=VDD}
T {RF8: as RF1} -60 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 5100 0 0 {name=RF9 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 5070 0 1 {name=l309 lab=LR8}
C {lab_pin.sym} 380 5100 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 420 5130 0 1 {name=l311 lab=LR9}
C {lab_pin.sym} 420 5100 0 1 {name=l312 lab=VDD}
T {RF9: as RF1} 340 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 5100 0 0 {name=RF10 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 5070 0 1 {name=l313 lab=LR9}
C {lab_pin.sym} 780 5100 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 820 5130 0 1 {name=l315 lab=LR10}
C {lab_pin.sym} 820 5100 0 1 {name=l316 lab=VDD}
T {RF10: as RF1} 740 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 5100 0 0 {name=RF11 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 5070 0 1 {name=l317 lab=LR10}
C {lab_pin.sym} 1180 5100 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 1220 5130 0 1 {name=l319 lab=LR11}
C {lab_pin.sym} 1220 5100 0 1 {name=l320 lab=VDD}
T {RF11: as RF1} 1140 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 5100 0 0 {name=RF12 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 5070 0 1 {name=l321 lab=LR11}
C {lab_pin.sym} 1580 5100 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 1620 5130 0 1 {name=l323 lab=LGF}
C {lab_pin.sym} 1620 5100 0 1 {name=l324 lab=VDD}
T {RF12: as RF1, into LGF (MP8's gate)} 1540 5160 0 0 0.2 0.2 {}
