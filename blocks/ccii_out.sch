v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccii_out: output CCII of errand-bridge. Y = REP (replica top), X = T (bridge top), XS = sense of X (tied to X one level up).} -400 -640 0 0 0.2 0.2 {}
T {NMOS-input error amplifier M1..M4 drives the PMOS X stage MX/MXC, which sources IB + Is .. 23 uA + IB + Is into T (Is = 5 uA from the bias cell);} -400 -620 0 0 0.2 0.2 {}
T {Z is MZ/MZC, a 1:1 copy of MX/MXC with the same cascode gate VC, so both copies sit at the same drain voltage.} -400 -600 0 0 0.2 0.2 {}
T {Miller compensation CC with nulling resistor RZ from the X-stage gate G to X. Bias: 1 uA sunk from IBIAS by the bias cell. Speed: the loop must hold T while the bridge switches sides at crossover; T moves as 1 / (gm(MX) x loop bandwidth), so MX rests at Is + IB = 5.14 uA (gm ~90 uS) and the loop crosses at ~3.4 MHz.} -400 -580 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=X}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=XS}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=Z}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=IBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=MB0 W=2 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -420 0 1 {name=l2 lab=IBIAS}
C {lab_pin.sym} -20 -450 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=VDD}
T {MB0: W/L = 2/2, nf = 2 (1 um fingers, as MB1): bias input diode for the 1 uA sunk at IBIAS; lvt keeps the pin at VDD - 0.5..0.76 V, inside its 0.35 V to VDD compliance} 60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MB1 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l6 lab=NB}
C {lab_pin.sym} -20 -300 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VDD}
T {MB1: W/L = 1/2, nf = 1: copies 0.5 uA (half of MB0) into MN0; the reference branches run at 0.5 uA to leave the supply budget to MX and the tail} 60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MN0 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 20 -120 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 -150 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=VSS}
T {MN0: W/L = 4/2, nf = 1: NMOS reference diode, 0.5 uA: the same current density as before (W/L = 2 per 0.5 uA), so the copies' VDsat stays near 0.1 V; 4 um fingers like MNT and MN1} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNT W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
T {MNT: W/L = 16/2, nf = 4 (4 x MN0): error-amplifier tail, 2 uA (1 uA a side): gm(M1) ~24 uS sets the ~3.4 MHz loop crossing with CC; the tail node is ~0.11 V at ff_hot (T = 0.56 V), still above 3 kT/q; more tail raises gm(M1) x RZ and costs gain margin at rest} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l17 lab=VC}
C {lab_pin.sym} 20 180 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 20 150 0 1 {name=l20 lab=VSS}
T {MN1: W/L = 4/2, nf = 1: 0.5 uA sink for the cascode-bias diode MBC} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MBC W=1 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=VC}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=VC}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD}
T {MBC: W/L = 1/6, nf = 1: cascode-gate diode, regular Vt like MXC/MZC, at 0.5 uA (the current density of 1/3 at 1 uA): its VSG is VSG(MZC at 28 uA) + ~0.16 V, so MX/MZ keep ~0.16 V at full scale; copy error 0.35% at VREC 1.35 V, ss_cold 1.62 V} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M1 W=40 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 20 480 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} -20 450 0 0 {name=l27 lab=XS}
C {lab_pin.sym} 20 450 0 1 {name=l28 lab=VSS}
T {M1: W/L = 40/2, nf = 4: input pair (XS side), regular Vt: X-Y offset sigma 1.0 mV (30 samples, tt), where an lvt pair of 20 um2 gave ~3 mV; W/L = 20 keeps VGS low enough for T = 0.56 V at ff_hot (tail node 0.11 V at 1 uA a side); 80 um2; a wider pair (60/2) adds gate capacitance on T and costs 3 deg of margin} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -450 0 0 {name=M2 W=40 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -480 0 1 {name=l29 lab=G}
C {lab_pin.sym} 1120 -420 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 1080 -450 0 0 {name=l31 lab=Y}
C {lab_pin.sym} 1120 -450 0 1 {name=l32 lab=VSS}
T {M2: W/L = 40/2, nf = 4: input pair (Y side), matched to M1} 1160 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M3 W=24 L=3 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1120 -270 0 1 {name=l34 lab=N1}
C {lab_pin.sym} 1080 -300 0 0 {name=l35 lab=N1}
C {lab_pin.sym} 1120 -300 0 1 {name=l36 lab=VDD}
T {M3: W/L = 24/3, nf = 4: mirror load diode, lvt so that N1 stays above the tail at ss_cold (T = 1.18 V); 72 um2 for offset; its mirror pole (~8 MHz at 1 uA) sits above the 3.4 MHz crossing; a smaller load (12/3) gains 2-3 deg of phase margin but loses ~1 dB of gain margin at rest} 1160 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -150 0 0 {name=M4 W=24 L=3 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1120 -120 0 1 {name=l38 lab=G}
C {lab_pin.sym} 1080 -150 0 0 {name=l39 lab=N1}
C {lab_pin.sym} 1120 -150 0 1 {name=l40 lab=VDD}
T {M4: W/L = 24/3, nf = 4: mirror load output, matched to M3; W/L = 8 leaves G room to rise to VDD - 0.27 V (MX at rest, ff_hot)} 1160 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MX W=100 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=l42 lab=NX}
C {lab_pin.sym} 1080 0 0 0 {name=l43 lab=G}
C {lab_pin.sym} 1120 0 0 1 {name=l44 lab=VDD}
T {MX: W/L = 100/1, nf = 10: X stage, 5.14 uA at rest (Is + IB) to 28 uA at full scale; W/L = 100 keeps VDsat ~0.11 V at 28 uA for the tight Z stack; L = 1 um cuts the DIBL that made the copy depend on its drain voltage at L = 0.5 um; lvt because a regular-Vt X stage puts G under the tail at ss_cold; not larger: its gate (with MZ ~0.45 pF) sets the X-stage pole. The MX/MZ mismatch (sigma ~2.4% at rest) times the rest current is a Z rest-current error of sigma ~120 nA (33 nA at Is = 1 uA) that the trim must cover} 1160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=MXC W=100 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l45 lab=NX}
C {lab_pin.sym} 1120 180 0 1 {name=l46 lab=X}
C {lab_pin.sym} 1080 150 0 0 {name=l47 lab=VC}
C {lab_pin.sym} 1120 150 0 1 {name=l48 lab=VDD}
T {MXC: W/L = 100/1, nf = 10: X-side cascode, the twin of MZC, so that MX and MZ drains sit at the same voltage; regular Vt: three times the intrinsic gain of lvt at L = 1 um} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 300 0 0 {name=MZ W=100 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1120 330 0 1 {name=l50 lab=NZ}
C {lab_pin.sym} 1080 300 0 0 {name=l51 lab=G}
C {lab_pin.sym} 1120 300 0 1 {name=l52 lab=VDD}
T {MZ: W/L = 100/1, nf = 10: Z copy of MX (a separate instance, same size and orientation); drives VREC} 1160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=MZC W=100 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l53 lab=NZ}
C {lab_pin.sym} 1120 480 0 1 {name=l54 lab=Z}
C {lab_pin.sym} 1080 450 0 0 {name=l55 lab=VC}
C {lab_pin.sym} 1120 450 0 1 {name=l56 lab=VDD}
T {MZC: W/L = 100/1, nf = 10: Z cascode: gain ~450, so the MZ drain moves ~2 mV as VREC swings 0.3..1.35 V; with MZ it leaves ~0.29 V below VDD} 1160 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -450 0 0 {name=RZ W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -480 0 0 {name=l57 lab=G}
C {lab_pin.sym} 2300 -420 0 0 {name=l58 lab=NCC}
C {lab_pin.sym} 2280 -450 0 0 {name=l59 lab=VSS}
T {RZ: W/L = 1/90 um: nulling resistor, ~29 kOhm (90 squares), above 1/gm(MX) at rest (~11 kOhm at 5.14 uA): the Miller zero sits in the left half-plane at every current and lifts the phase near the crossing; not larger, because gm(M1) x RZ flattens the loop gain above the zero (gain margin 11 dB at rest at tt, 10 dB at full scale at ss_cold)} 2340 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -300 0 0 {name=CC model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -330 0 0 {name=l60 lab=NCC}
C {lab_pin.sym} 2300 -270 0 0 {name=l61 lab=X}
T {CC: 17 x 17 um: Miller capacitor G to X, ~0.6 pF: loop crossing ~3.4 MHz (loop_out at rest); PM at rest 62 deg at tt, 52 at ff_hot, 69 at ss_cold (77..82 at full scale); 24 x 24 (1.15 pF) left the crossing at 1 MHz and T moved 81 mV pp at a 20 mV, 500 kHz carrier (now 12 mV)} 2340 -320 0 0 0.2 0.2 {}
C {capa.sym} 2300 -150 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 2300 -180 0 0 {name=l62 lab=G}
C {lab_pin.sym} 2300 -120 0 0 {name=l63 lab=VSS}
T {CW1: wire G to MX, MZ, RZ (~60 um)} 2340 -160 0 0 0.2 0.2 {}
C {capa.sym} 2300 -40 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 2300 -70 0 0 {name=l64 lab=NX}
C {lab_pin.sym} 2300 -10 0 0 {name=l65 lab=VSS}
T {CW2: wire MX-MXC} 2340 -50 0 0 0.2 0.2 {}
C {capa.sym} 2300 70 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 2300 40 0 0 {name=l66 lab=NZ}
C {lab_pin.sym} 2300 100 0 0 {name=l67 lab=VSS}
T {CW3: wire MZ-MZC} 2340 60 0 0 0.2 0.2 {}
C {capa.sym} 2300 180 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 2300 150 0 0 {name=l68 lab=N1}
C {lab_pin.sym} 2300 210 0 0 {name=l69 lab=VSS}
T {CW4: wire M1-M3-M4} 2340 170 0 0 0.2 0.2 {}
C {capa.sym} 2300 290 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 2300 260 0 0 {name=l70 lab=TAIL}
C {lab_pin.sym} 2300 320 0 0 {name=l71 lab=VSS}
T {CW5: wire M1-M2-MNT} 2340 280 0 0 0.2 0.2 {}
C {capa.sym} 2300 400 0 0 {name=CW6 m=1 value=4f}
C {lab_pin.sym} 2300 370 0 0 {name=l72 lab=VC}
C {lab_pin.sym} 2300 430 0 0 {name=l73 lab=VSS}
T {CW6: wire VC to MXC, MZC} 2340 390 0 0 0.2 0.2 {}
