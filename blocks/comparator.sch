v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -870 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -840 0 0 {name=p3 lab=INP}
C {iopin.sym} -700 -810 0 0 {name=p4 lab=INN}
C {iopin.sym} -700 -780 0 0 {name=p5 lab=CLK}
C {iopin.sym} -700 -750 0 0 {name=p6 lab=OUT}
C {iopin.sym} -700 -720 0 0 {name=p7 lab=IBIAS}
T {comparator: PMOS-input continuous-time preamp (the sized pair) + PMOS StrongARM + SR latch; two instances at the top} -700 -1250 0 0 0.4 0.4 {}
T {CLK low: StrongARM reset (outputs low), latch holds; CLK rising: decision, OUT = 1 when INP > INN} -700 -1200 0 0 0.3 0.3 {}
T {The StrongARM kick lands on the preamp outputs, not on VOUT (Cf) and VREF (design review R6)} -700 -1170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=MB0 W=wt L=lt nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -870 0 1 {name=l2 lab=IBIAS}
C {lab_pin.sym} -20 -900 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -900 0 0 {name=MT W=wt L=lt nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -870 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 180 -900 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 220 -900 0 1 {name=l8 lab=VDD}
T {MB0: PMOS diode W wt L lt for the 1.0 uA sunk by the bias cell; pin inside 0.35 V..VDD: 0.76 V ss_cold, 1.06 V tt (wt 2 lt 4), 1.04 V ss_cold (wt 16 lt 1)} -50 -1010 0 0 0.3 0.3 {}
T {MT: 2 x MB0 = 2 uA preamp tail; wt 2 lt 4 (VREF pair, 0.3 V inputs: output resistance); wt 16 lt 1 (null pair, inputs to 1.05 V: saturated from 0.15 V)} -50 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -700 0 0 {name=M1 W=wp L=lp nf=nfp mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -730 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 120 -670 0 1 {name=l10 lab=pap}
C {lab_pin.sym} 80 -700 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 120 -700 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=M2 W=wp L=lp nf=nfp mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 320 -670 0 1 {name=l14 lab=pan}
C {lab_pin.sym} 280 -700 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 320 -700 0 1 {name=l16 lab=tail}
T {M1, M2: the sized pair, lvt, W wp L lp nf nfp; default wp 120 lp 5 nfp 12 (600 um2, instance 1, inputs at 0.30 V):} 450 -730 0 0 0.3 0.3 {}
T {sigma(dVth) = 1.41 x 10.9 mV um / 24.5 um = 0.63 mV; W/L 24 keeps 1 uA in weak inversion (gain ~8); body on source} 450 -700 0 0 0.3 0.3 {}
T {null instance wp 32 lp 0.5 nfp 4 (16 um2, W/L 64, inputs 0.7 to 1.05 V on 4 MOhm nodes): VSG 0.43 V at ss_cold leaves the tail 0.15 V at 1.05 V, 1.62 V (gain 7.4);} 450 -670 0 0 0.3 0.3 {}
T {sigma(dVth) ~ 1.41 x 10.9 / 4 = 3.9 mV (ncmp, tt, 30 samples: 3.4 mV); input 21 fF (ncmp), against 0.73 pF for the 600 um2 pair} 450 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -450 0 0 {name=RLP1 W=1 L=245.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -480 0 1 {name=l17 lab=pap}
C {lab_pin.sym} 0 -420 0 1 {name=l18 lab=rlp1}
C {lab_pin.sym} -20 -450 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RLN1 W=1 L=245.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l20 lab=pan}
C {lab_pin.sym} 0 -270 0 1 {name=l21 lab=rln1}
C {lab_pin.sym} -20 -300 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -450 0 0 {name=RLP2 W=1 L=245.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -480 0 1 {name=l23 lab=rlp1}
C {lab_pin.sym} 120 -420 0 1 {name=l24 lab=rlp2}
C {lab_pin.sym} 100 -450 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -300 0 0 {name=RLN2 W=1 L=245.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -330 0 1 {name=l26 lab=rln1}
C {lab_pin.sym} 120 -270 0 1 {name=l27 lab=rln2}
C {lab_pin.sym} 100 -300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -450 0 0 {name=RLP3 W=1 L=245.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -480 0 1 {name=l29 lab=rlp2}
C {lab_pin.sym} 240 -420 0 1 {name=l30 lab=rlp3}
C {lab_pin.sym} 220 -450 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -300 0 0 {name=RLN3 W=1 L=245.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -330 0 1 {name=l32 lab=rln2}
C {lab_pin.sym} 240 -270 0 1 {name=l33 lab=rln3}
C {lab_pin.sym} 220 -300 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -450 0 0 {name=RLP4 W=1 L=245.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -480 0 1 {name=l35 lab=rlp3}
C {lab_pin.sym} 360 -420 0 1 {name=l36 lab=rlp4}
C {lab_pin.sym} 340 -450 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -300 0 0 {name=RLN4 W=1 L=245.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -330 0 1 {name=l38 lab=rln3}
C {lab_pin.sym} 360 -270 0 1 {name=l39 lab=rln4}
C {lab_pin.sym} 340 -300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -450 0 0 {name=RLP5 W=1 L=245.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -480 0 1 {name=l41 lab=rlp4}
C {lab_pin.sym} 480 -420 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 460 -450 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -300 0 0 {name=RLN5 W=1 L=245.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -330 0 1 {name=l44 lab=rln4}
C {lab_pin.sym} 480 -270 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 460 -300 0 0 {name=l46 lab=VSS}
T {RLP, RLN: 5 x res_high_po W 1 L 245.3 = 400 kOhm: 1 uA x 400k = 0.4 V output level, ~0.5 V at res high; at 500 kOhm the lvt pair (VSG ~0.3 V at ff, 70 C) lost saturation at ff with res high (crossing ff_rchigh)} 650 -450 0 0 0.3 0.3 {}
T {gain gm R = 0.4 V x gm/I ~ 6.5 (weak inversion, n ~1.5): the StrongARM offset divides by 6.5; poly pair matches to 0.1 %} 650 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -900 0 0 {name=MCP W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -930 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1720 -870 0 1 {name=l48 lab=clkb}
C {lab_pin.sym} 1680 -900 0 0 {name=l49 lab=CLK}
C {lab_pin.sym} 1720 -900 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -800 0 0 {name=MCN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -830 0 1 {name=l51 lab=clkb}
C {lab_pin.sym} 1720 -770 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1680 -800 0 0 {name=l53 lab=CLK}
C {lab_pin.sym} 1720 -800 0 1 {name=l54 lab=VSS}
T {clock inverter: drives the StrongARM tail and 4 resets (~15 fF) in ~1 ns} 1780 -930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -500 0 0 {name=MTS W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -530 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1920 -470 0 1 {name=l56 lab=stail}
C {lab_pin.sym} 1880 -500 0 0 {name=l57 lab=clkb}
C {lab_pin.sym} 1920 -500 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -350 0 0 {name=MS1 W=16 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 1 {name=l59 lab=stail}
C {lab_pin.sym} 1820 -320 0 1 {name=l60 lab=sp}
C {lab_pin.sym} 1780 -350 0 0 {name=l61 lab=pap}
C {lab_pin.sym} 1820 -350 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -350 0 0 {name=MS2 W=16 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -380 0 1 {name=l63 lab=stail}
C {lab_pin.sym} 2020 -320 0 1 {name=l64 lab=sn}
C {lab_pin.sym} 1980 -350 0 0 {name=l65 lab=pan}
C {lab_pin.sym} 2020 -350 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=MS3 W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l67 lab=sp}
C {lab_pin.sym} 1820 -170 0 1 {name=l68 lab=xp}
C {lab_pin.sym} 1780 -200 0 0 {name=l69 lab=xn}
C {lab_pin.sym} 1820 -200 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MS4 W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 2020 -170 0 1 {name=l72 lab=xn}
C {lab_pin.sym} 1980 -200 0 0 {name=l73 lab=xp}
C {lab_pin.sym} 2020 -200 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -50 0 0 {name=MS5 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -80 0 1 {name=l75 lab=xp}
C {lab_pin.sym} 1820 -20 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1780 -50 0 0 {name=l77 lab=xn}
C {lab_pin.sym} 1820 -50 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=MS6 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 1 {name=l79 lab=xn}
C {lab_pin.sym} 2020 -20 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1980 -50 0 0 {name=l81 lab=xp}
C {lab_pin.sym} 2020 -50 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l83 lab=sp}
C {lab_pin.sym} 2220 -170 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2180 -200 0 0 {name=l85 lab=clkb}
C {lab_pin.sym} 2220 -200 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=MR2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l87 lab=sn}
C {lab_pin.sym} 2320 -170 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 2280 -200 0 0 {name=l89 lab=clkb}
C {lab_pin.sym} 2320 -200 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MR3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l91 lab=xp}
C {lab_pin.sym} 2420 -170 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2380 -200 0 0 {name=l93 lab=clkb}
C {lab_pin.sym} 2420 -200 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=MR4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l95 lab=xn}
C {lab_pin.sym} 2520 -170 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 2480 -200 0 0 {name=l97 lab=clkb}
C {lab_pin.sym} 2520 -200 0 1 {name=l98 lab=VSS}
T {MTS: clocked tail, lvt W 0.42 L 4: a weak tail stretches the integration phase over ns, so the decision is not made by the kick} 2150 -540 0 0 0.3 0.3 {}
T {MS1, MS2: lvt W 16 L 2 (sigma 2.7 mV / preamp gain 8 = 0.34 mV); W 16 L 2, not W 32 L 1: same area, half the gate-drain overlap} 2150 -570 0 0 0.3 0.3 {}
T {MS3, MS4: lvt cross-coupled W 2 L 0.35 (lvt: the sources sit below VDD); MS5, MS6: nfet W 1 L 0.5} 2150 -510 0 0 0.3 0.3 {}
T {MR1..MR4: minimum resets to VSS while CLK is low; xp rises when INP > INN} 2150 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1720 230 0 1 {name=l100 lab=sb}
C {lab_pin.sym} 1680 200 0 0 {name=l101 lab=xp}
C {lab_pin.sym} 1720 200 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l103 lab=sb}
C {lab_pin.sym} 1720 330 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1680 300 0 0 {name=l105 lab=xp}
C {lab_pin.sym} 1720 300 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1850 200 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 170 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1870 230 0 1 {name=l108 lab=rb}
C {lab_pin.sym} 1830 200 0 0 {name=l109 lab=xn}
C {lab_pin.sym} 1870 200 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 300 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 270 0 1 {name=l111 lab=rb}
C {lab_pin.sym} 1870 330 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1830 300 0 0 {name=l113 lab=xn}
C {lab_pin.sym} 1870 300 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2050 200 0 0 {name=ML1P W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 170 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2070 230 0 1 {name=l116 lab=q}
C {lab_pin.sym} 2030 200 0 0 {name=l117 lab=sb}
C {lab_pin.sym} 2070 200 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2150 200 0 0 {name=ML2P W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 170 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2170 230 0 1 {name=l120 lab=q}
C {lab_pin.sym} 2130 200 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 2170 200 0 1 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2050 300 0 0 {name=ML1N W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 270 0 1 {name=l123 lab=q}
C {lab_pin.sym} 2070 330 0 1 {name=l124 lab=nq}
C {lab_pin.sym} 2030 300 0 0 {name=l125 lab=sb}
C {lab_pin.sym} 2070 300 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 400 0 0 {name=ML2N W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 370 0 1 {name=l127 lab=nq}
C {lab_pin.sym} 2070 430 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 2030 400 0 0 {name=l129 lab=qb}
C {lab_pin.sym} 2070 400 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=ML3P W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2320 230 0 1 {name=l132 lab=qb}
C {lab_pin.sym} 2280 200 0 0 {name=l133 lab=rb}
C {lab_pin.sym} 2320 200 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=ML4P W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 2420 230 0 1 {name=l136 lab=qb}
C {lab_pin.sym} 2380 200 0 0 {name=l137 lab=q}
C {lab_pin.sym} 2420 200 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=ML3N W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l139 lab=qb}
C {lab_pin.sym} 2320 330 0 1 {name=l140 lab=nqb}
C {lab_pin.sym} 2280 300 0 0 {name=l141 lab=rb}
C {lab_pin.sym} 2320 300 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=ML4N W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l143 lab=nqb}
C {lab_pin.sym} 2320 430 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 2280 400 0 0 {name=l145 lab=q}
C {lab_pin.sym} 2320 400 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2550 200 0 0 {name=MOP W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 170 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2570 230 0 1 {name=l148 lab=OUT}
C {lab_pin.sym} 2530 200 0 0 {name=l149 lab=qb}
C {lab_pin.sym} 2570 200 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2550 300 0 0 {name=MON W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 270 0 1 {name=l151 lab=OUT}
C {lab_pin.sym} 2570 330 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 2530 300 0 0 {name=l153 lab=qb}
C {lab_pin.sym} 2570 300 0 1 {name=l154 lab=VSS}
T {SR latch: inverters on xp, xn (equal loads on the StrongARM), NAND latch, OUT = not qb;} 1700 100 0 0 0.3 0.3 {}
T {start: no .nodeset; the latch is skewed to Q = 0 (OUT = 0) from a supply ramp: q has the strong pull-down and the weak hold-up,} 1700 130 0 0 0.3 0.3 {}
T {qb the strong hold-up (blk_comparator: OUT = 0 after a 1 ms ramp at every corner); an operating point may pick either state; near-minimum sizes} 1700 160 0 0 0.3 0.3 {}
C {capa.sym} 0 0 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 0 -30 0 0 {name=l155 lab=tail}
C {lab_pin.sym} 0 30 0 0 {name=l156 lab=VSS}
C {capa.sym} 100 0 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 100 -30 0 0 {name=l157 lab=pap}
C {lab_pin.sym} 100 30 0 0 {name=l158 lab=VSS}
C {capa.sym} 200 0 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 200 -30 0 0 {name=l159 lab=pan}
C {lab_pin.sym} 200 30 0 0 {name=l160 lab=VSS}
C {capa.sym} 300 0 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 300 -30 0 0 {name=l161 lab=stail}
C {lab_pin.sym} 300 30 0 0 {name=l162 lab=VSS}
C {capa.sym} 400 0 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 400 -30 0 0 {name=l163 lab=sp}
C {lab_pin.sym} 400 30 0 0 {name=l164 lab=VSS}
C {capa.sym} 500 0 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 500 -30 0 0 {name=l165 lab=sn}
C {lab_pin.sym} 500 30 0 0 {name=l166 lab=VSS}
C {capa.sym} 600 0 0 0 {name=CW7 m=1 value=3f}
C {lab_pin.sym} 600 -30 0 0 {name=l167 lab=xp}
C {lab_pin.sym} 600 30 0 0 {name=l168 lab=VSS}
C {capa.sym} 700 0 0 0 {name=CW8 m=1 value=3f}
C {lab_pin.sym} 700 -30 0 0 {name=l169 lab=xn}
C {lab_pin.sym} 700 30 0 0 {name=l170 lab=VSS}
C {capa.sym} 800 0 0 0 {name=CW9 m=1 value=3f}
C {lab_pin.sym} 800 -30 0 0 {name=l171 lab=clkb}
C {lab_pin.sym} 800 30 0 0 {name=l172 lab=VSS}
C {capa.sym} 900 0 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 900 -30 0 0 {name=l173 lab=q}
C {lab_pin.sym} 900 30 0 0 {name=l174 lab=VSS}
C {capa.sym} 1000 0 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 1000 -30 0 0 {name=l175 lab=qb}
C {lab_pin.sym} 1000 30 0 0 {name=l176 lab=VSS}
T {CW*: estimated wire loads (preamp outputs run to the StrongARM gates)} 0 -70 0 0 0.3 0.3 {}
C {code_shown.sym} 1700 700 0 0 {name=s1 only_toplevel=false value=".param wp=120 lp=5 nfp=12 wt=2 lt=4"}
T {input-pair parameters and their defaults (instance 1): xschem writes no parameters on a top-level .subckt line, so they sit in the body; an instance's values override them} 1700 640 0 0 0.3 0.3 {}
