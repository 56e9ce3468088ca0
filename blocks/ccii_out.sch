v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccii_out: output CCII of errand-bridge with the foot driver. Y = REP (replica top), X = T (bridge top), XS = sense of X (tied to X one level up), FS = sense of REP for the foot loop (tied to REP one level up), TR = the bridge-top reference (TR diode in the bridge cell), BT = the bridge foot.} -400 -600 0 0 0.2 0.2 {}
T {X loop: the NMOS-input error amplifier M1..M4 drives the PMOS X stage MX/MXC, which sources IB + Is .. 23 uA + IB + Is into T (Is = 5 uA sunk by the bias cell); Z is MZ/MZC, a 1:1 copy of MX/MXC with the same cascode gate VC. Miller CC with nulling RZ from the X-stage gate G to X.} -400 -580 0 0 0.2 0.2 {}
T {Foot loop: the error amplifier MF1..MF8 compares FS (REP) with TR and drives the NMOS sink MNF on BT; REP = BT + 2 V_D(IB/2) through the replica, so the loop holds REP = TR, hence T = TR and BT = TR - 2 V_D(IB/2). IS_F (5 uA, sourced into BT by the bias cell) returns through MNF only, which runs from ~5 to ~30 uA and never through the 143 nA cusps of the bridge current. Miller CF with nulling RF from BT to the MNF gate FG; the bridge cell bootstraps REP to BT (CB), so the replica pole stays out of this loop.} -400 -560 0 0 0.2 0.2 {}
T {Bias: 1 uA sunk from IBIAS by the bias cell; NB (0.5 uA reference) sets both tails and the cascode-gate diode. Figures in these notes are schematic figures of blk_core and blk_foot (tt, ss_cold, ff_hot, nominal unless a sample count is given) unless a note says extracted: the drawn cell's capacitance-only extraction, which signoff/rectifier.toml and signoff/core.toml simulate in place of this schematic.} -400 -540 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=X}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=XS}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=Z}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=TR}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=FS}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=BT}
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
T {MB1: W/L = 1/2, nf = 1: copies 0.5 uA (half of MB0) into MN0; the reference branch runs at 0.5 uA to leave the supply budget to MX and the tails} 60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MN0 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 20 -120 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 -150 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=VSS}
T {MN0: W/L = 4/2, nf = 1: NMOS reference diode, 0.5 uA; 4 um fingers like every copy of it (MNT, MN1, MFT), so that the copies keep the ratio of their finger counts} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNT W=8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
T {MNT: W/L = 8/2, nf = 2 (2 x MN0): X-loop error-amplifier tail, 1 uA (0.5 uA a side): gm(M1) ~14 uS sets the ~2.2 MHz crossing with CC; a 2 uA tail doubled gm(M1) x RZ, the level at which the loop gain flattens above the Miller zero, and left 1.5 to 3.6 dB of gain margin} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l17 lab=VC}
C {lab_pin.sym} 20 180 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 20 150 0 1 {name=l20 lab=VSS}
T {MN1: W/L = 4/2, nf = 1: 0.5 uA sink for the cascode-gate diode MBC} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MBC W=1 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=VC}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=VC}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD}
T {MBC: W/L = 1/6, nf = 1: cascode-gate diode, regular Vt like MXC/MZC, at 0.5 uA: its VSG puts NX and NZ 0.14 V below VDD at 28 uA (MX/MZ just saturated) and leaves MZC 0.13 V at VREC = 1.35 V, ss_cold 1.62 V; L = 5 or 7 moves the copy error from one end of the VREC range to the other} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M1 W=40 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 20 480 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} -20 450 0 0 {name=l27 lab=XS}
C {lab_pin.sym} 20 450 0 1 {name=l28 lab=VSS}
T {M1: W/L = 40/2, nf = 4: input pair (XS side), regular Vt, 80 um2: Y-X offset sigma 1.2 mV (blk_core, 30 samples at tt; an lvt pair of 20 um2 gave ~3 mV); W/L = 20 keeps VGS low enough for T = 0.90 V at ff_hot; its gate is most of the capacitance on T} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M2 W=40 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=G}
C {lab_pin.sym} 20 630 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l31 lab=Y}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=VSS}
T {M2: W/L = 40/2, nf = 4: input pair (Y side), matched to M1; its gate-source capacitance couples the tail into REP, which the replica holds only through ~1 MOhm} 60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=M3 W=24 L=3 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l34 lab=N1}
C {lab_pin.sym} -20 750 0 0 {name=l35 lab=N1}
C {lab_pin.sym} 20 750 0 1 {name=l36 lab=VDD}
T {M3: W/L = 24/3, nf = 4: mirror load diode, lvt so that N1 stays above the tail at ss_cold (T = 1.15 V); 72 um2 for offset; its mirror pole sits near 10 MHz, above the crossing} 60 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M4 W=24 L=3 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l38 lab=G}
C {lab_pin.sym} -20 900 0 0 {name=l39 lab=N1}
C {lab_pin.sym} 20 900 0 1 {name=l40 lab=VDD}
T {M4: W/L = 24/3, nf = 4: mirror load output, matched to M3; leaves G room to rise to VDD - 0.27 V (MX at rest, ff_hot)} 60 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -450 0 0 {name=MX W=140 L=1.4 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -480 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2620 -420 0 1 {name=l42 lab=NX}
C {lab_pin.sym} 2580 -450 0 0 {name=l43 lab=G}
C {lab_pin.sym} 2620 -450 0 1 {name=l44 lab=VDD}
T {MX: W/L = 140/1.4, nf = 10 (14 um fingers): X stage, 5.14 uA at rest (Is + IB) to 28 uA at full scale; W/L = 100 keeps VDsat ~0.1 V at 28 uA for the tight Z stack; lvt because a regular-Vt X stage put G under the error amplifier tail at ss_cold (T - REP 40 mV at full scale); 196 um2, twice 100/1, for the MX/MZ threshold match: copy gain error 1.06% sigma (core_dc, extracted, 30 samples at tt; 1.40% with 100/1), which the trim does not cover (the rest-current error it does). Not larger: 200/2 loaded G so that imbalance_reset at ff_hot rose to 4.4 to 11% (extracted) with every CC/RZ that kept 45 deg} 2660 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MXC W=180 L=1.5 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l45 lab=NX}
C {lab_pin.sym} 2620 -270 0 1 {name=l46 lab=X}
C {lab_pin.sym} 2580 -300 0 0 {name=l47 lab=VC}
C {lab_pin.sym} 2620 -300 0 1 {name=l48 lab=VDD}
T {MXC: W/L = 180/1.5, nf = 15 (12 um fingers): X-side cascode, the twin of MZC, so that MX and MZ drains sit at the same voltage; regular Vt for intrinsic gain; L = 1.5 um doubles the cascode gain of L = 1 (copy error 0.33% at VREC = 0.3 V, ss_cold, with L = 1 cascodes and MX/MZ 100/1, schematic; 0.16% with these and MX/MZ 140/1.4, extracted, blk_core at ss_cold as in MZC's note) and W/L = 120 keeps its VDsat ~0.09 V at 28 uA; larger (200/2) loads NX and took the X loop gain margin to 2 dB} 2660 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -150 0 0 {name=MZ W=140 L=1.4 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -180 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2620 -120 0 1 {name=l50 lab=NZ}
C {lab_pin.sym} 2580 -150 0 0 {name=l51 lab=G}
C {lab_pin.sym} 2620 -150 0 1 {name=l52 lab=VDD}
T {MZ: W/L = 140/1.4, nf = 10: Z copy of MX (a separate instance, same size and orientation); drives VREC} 2660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MZC W=180 L=1.5 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l53 lab=NZ}
C {lab_pin.sym} 2620 30 0 1 {name=l54 lab=Z}
C {lab_pin.sym} 2580 0 0 0 {name=l55 lab=VC}
C {lab_pin.sym} 2620 0 0 1 {name=l56 lab=VDD}
T {MZC: W/L = 180/1.5, nf = 15: Z cascode, the twin of MXC: MZ drain moves 1.3 / 2.5 mV at tt / ss_cold as VREC swings 0.3..1.35 V at 28 uA (extracted, MX/MZ 140/1.4: a DC probe of NZ on core_dc's circuit with VREC held, signoff sim at tt and ss_cold, 5d29b6a; ~1 mV with 100/1, schematic); Z keeps saturation to VREF + 1.05 V at 1.62 V, 28 uA: copy error 0.24% at VREC = 1.35 V, 0.16% at 0.3 V, 0.20% loaded as at the top (extracted, MX/MZ 140/1.4: signoff sim signoff/rectifier.toml blk_core --corner ss_cold, 5d29b6a; 0.28% at 1.35 V with 100/1, schematic)} 2660 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 150 0 0 {name=RZ W=1 L=108 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 120 0 0 {name=l57 lab=NCC}
C {lab_pin.sym} 2600 180 0 0 {name=l58 lab=G}
C {lab_pin.sym} 2580 150 0 0 {name=l59 lab=VSS}
T {RZ: W/L = 1/108 um: nulling resistor, ~35 kOhm (108 squares), above 1/gm(MX) at rest (~11 kOhm at 5.14 uA): the Miller zero sits in the left half-plane at every current; 108 rather than 90 squares pulls that zero down against the larger MX/MZ gate (loop_out at ff_hot, extracted: 47.4 deg, 45.0 with 90); not larger, because gm(M1) x RZ flattens the loop gain above the zero and sets the gain margin (7.4 dB at ss_cold)} 2640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 270 0 0 {name=l60 lab=NCC}
C {lab_pin.sym} 2600 330 0 0 {name=l61 lab=X}
T {CC: 20 x 20 um: Miller capacitor G to X, ~0.8 pF: crossing ~2.0 MHz; phase margin 55.6 / 63.8 / 47.4 deg at rest at tt / ss_cold / ff_hot and more at +-0.2 V in (loop_out, extracted, with MX/MZ 140/1.4), gain margin 7.4 dB or more; 17 x 17 with the CB bootstrap on REP left 40 deg at ff_hot; with MX/MZ at 200/2, larger (22 to 30 um) slowed the loop and imbalance_reset at ff_hot rose with it} 2640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -450 0 0 {name=MFT W=8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -480 0 1 {name=l62 lab=FTAIL}
C {lab_pin.sym} 5220 -420 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 5180 -450 0 0 {name=l64 lab=NB}
C {lab_pin.sym} 5220 -450 0 1 {name=l65 lab=VSS}
T {MFT: W/L = 8/2, nf = 2 (2 x MN0): foot amplifier tail, 1 uA (0.5 uA a side), derived from IBIAS; FTAIL 0.39..0.46 V keeps it saturated at every corner} 5260 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -300 0 0 {name=MF1 W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -330 0 1 {name=l66 lab=FA}
C {lab_pin.sym} 5220 -270 0 1 {name=l67 lab=FTAIL}
C {lab_pin.sym} 5180 -300 0 0 {name=l68 lab=FS}
C {lab_pin.sym} 5220 -300 0 1 {name=l69 lab=VSS}
T {MF1: W/L = 8/2, nf = 1: foot pair, FS side; NMOS input because FS = TR = 0.90..1.15 V sits too near VDD for a PMOS pair at 1.62 V; gm ~14 uS sets the ~1.6 MHz foot crossing with CF; 16 um2: the foot offset moves T, BT and the C/D windows together (REP - TR 2.7 mV sigma, 8 mV worst over 30 samples at tt, where a 4/1 pair on 2/2 mirrors gave 5.7 mV and 17 mV)} 5260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -150 0 0 {name=MF2 W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -180 0 1 {name=l70 lab=FB}
C {lab_pin.sym} 5220 -120 0 1 {name=l71 lab=FTAIL}
C {lab_pin.sym} 5180 -150 0 0 {name=l72 lab=TR}
C {lab_pin.sym} 5220 -150 0 1 {name=l73 lab=VSS}
T {MF2: W/L = 8/2, nf = 1: foot pair, TR side, matched to MF1} 5260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 0 0 0 {name=MF3 W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 5220 30 0 1 {name=l75 lab=FA}
C {lab_pin.sym} 5180 0 0 0 {name=l76 lab=FA}
C {lab_pin.sym} 5220 0 0 1 {name=l77 lab=VDD}
T {MF3: W/L = 4/4, nf = 1: load diode of MF1; lvt keeps FA ~0.9 V above VSS at ss_cold, so MF1 keeps ~0.4 V of VDS; 16 um2 at W/L = 1 for matching (moderate inversion: lower gm/I, so its mismatch refers less to the input); its pole at FA stays above the foot crossing} 5260 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 150 0 0 {name=MF4 W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 120 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 5220 180 0 1 {name=l79 lab=FB}
C {lab_pin.sym} 5180 150 0 0 {name=l80 lab=FB}
C {lab_pin.sym} 5220 150 0 1 {name=l81 lab=VDD}
T {MF4: W/L = 4/4, nf = 1: load diode of MF2, matched to MF3} 5260 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 300 0 0 {name=MF5 W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 270 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 5220 330 0 1 {name=l83 lab=FG}
C {lab_pin.sym} 5180 300 0 0 {name=l84 lab=FA}
C {lab_pin.sym} 5220 300 0 1 {name=l85 lab=VDD}
T {MF5: W/L = 4/4, nf = 1: copies the FS-side current into FG (sources): FS above TR raises FG and MNF sinks more, pulling BT and REP down} 5260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 450 0 0 {name=MF6 W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 420 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 5220 480 0 1 {name=l87 lab=FM}
C {lab_pin.sym} 5180 450 0 0 {name=l88 lab=FB}
C {lab_pin.sym} 5220 450 0 1 {name=l89 lab=VDD}
T {MF6: W/L = 4/4, nf = 1: copies the TR-side current into the NMOS mirror MF7/MF8} 5260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 600 0 0 {name=MF7 W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 570 0 1 {name=l90 lab=FM}
C {lab_pin.sym} 5220 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 5180 600 0 0 {name=l92 lab=FM}
C {lab_pin.sym} 5220 600 0 1 {name=l93 lab=VSS}
T {MF7: W/L = 4/4, nf = 1: NMOS mirror diode, 16 um2 as the PMOS mirrors} 5260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 750 0 0 {name=MF8 W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 720 0 1 {name=l94 lab=FG}
C {lab_pin.sym} 5220 780 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 5180 750 0 0 {name=l96 lab=FM}
C {lab_pin.sym} 5220 750 0 1 {name=l97 lab=VSS}
T {MF8: W/L = 4/4, nf = 1: sinks the TR-side current from FG; with MF5 a single-stage output at FG, wide enough for the MNF gate (0.50..0.67 V) with both devices saturated at every corner} 5260 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 900 0 0 {name=MNF W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 870 0 1 {name=l98 lab=BT}
C {lab_pin.sym} 5220 930 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 5180 900 0 0 {name=l100 lab=FG}
C {lab_pin.sym} 5220 900 0 1 {name=l101 lab=VSS}
T {MNF: W/L = 40/1, nf = 4 (10 um fingers): foot sink, 5.2 uA at rest (IS_F + IB + I_REP) to 28 uA at full scale; VDsat 0.08 V at 28 uA (ss_cold), so it stays saturated with BT down to 0.2 V; at 5 uA it sits in weak inversion, gm ~150 uS, which holds BT between the foot loop and the bridge cusps} 5260 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 1050 0 0 {name=RF W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5200 1020 0 0 {name=l102 lab=FG}
C {lab_pin.sym} 5200 1080 0 0 {name=l103 lab=NCF}
C {lab_pin.sym} 5180 1050 0 0 {name=l104 lab=VSS}
T {RF: W/L = 1/30 um: nulling resistor, ~10 kOhm, about 1/gm(MNF) at 5..28 uA: moves the right-half-plane zero of CF out of the band} 5240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 1200 0 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 5200 1170 0 0 {name=l105 lab=NCF}
C {lab_pin.sym} 5200 1230 0 0 {name=l106 lab=BT}
T {CF: 20 x 20 um: Miller capacitor FG to BT, ~0.8 pF: foot crossing ~1.6 MHz, phase margin 57 deg or more at rest, at +-23 uA and in the null phase (blk_foot, three corners; 16 x 16 left 46 deg at ff_hot with the 16 um2 mirrors); above the crossing it makes MNF a diode to BT (1/gm)} 5240 1180 0 0 0.2 0.2 {}
