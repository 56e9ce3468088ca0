v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bridge: current-biased diode bridge, its two-diode replica, the TR diode that sets the bridge top, and the null-phase sense switches.} -400 -620 0 0 0.2 0.2 {}
T {Da T->C, Db T->D, Dc C->BT, Dd D->BT; replica REP->MID->BT fed I_REP (IB/2 = 71 nA; IB/32 in the null phase); TR diode TR->VREF fed I_TR ~10 uA.} -400 -600 0 0 0.2 0.2 {}
T {Each diode is a diode-connected pfet_01v8_lvt in its own n-well, body tied to its source.} -400 -580 0 0 0.2 0.2 {}
T {T - BT = REP - BT = 2 V_D(IB/2) makes Ia*Ic = Ib*Id = (IB/2)^2, so the current into T is sqrt(I^2 + IB^2).} -400 -560 0 0 0.2 0.2 {}
T {ccii_out holds T = REP (X loop) and REP = TR (foot loop, BT moves), so T = TR = VREF + V_D(I_TR) and BT = TR - 2 V_D(IB/2).} -400 -540 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=T}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=C}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=D}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=BT}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=REP}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=TR}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VREF}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=NULLPH}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=CS}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=DS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=Da W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l1 lab=T}
C {lab_pin.sym} 20 -420 0 1 {name=l2 lab=C}
C {lab_pin.sym} -20 -450 0 0 {name=l3 lab=C}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=T}
T {Da: W/L = 6/0.75, nf = 2 (two 3 um fingers, the drain, which is the gate node, in the shared middle diffusion): W/L = 8 keeps 71 nA in weak inversion; L = 0.75 um keeps V_D(71 nA) at 0.11 V at ff_hot, clear of the short-L roll-off (L = 0.5 um gives 0.07 V and the diodes leave saturation); W = 6 um keeps the C/D node inside its 60 fF budget: 25 fF of the cell with the switches open plus 30 fF of Z outputs (blk_core, tt)} 60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=Db W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=T}
C {lab_pin.sym} 20 -270 0 1 {name=l6 lab=D}
C {lab_pin.sym} -20 -300 0 0 {name=l7 lab=D}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=T}
T {Db: as Da, T->D} 60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=Dc W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=C}
C {lab_pin.sym} 20 -120 0 1 {name=l10 lab=BT}
C {lab_pin.sym} -20 -150 0 0 {name=l11 lab=BT}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=C}
T {Dc: as Da, C->BT; its n-well is on C} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Dd W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=BT}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=BT}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=D}
T {Dd: as Da, D->BT; its n-well is on D} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=Dr1 W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l17 lab=REP}
C {lab_pin.sym} 20 180 0 1 {name=l18 lab=MID}
C {lab_pin.sym} -20 150 0 0 {name=l19 lab=MID}
C {lab_pin.sym} 20 150 0 1 {name=l20 lab=REP}
T {Dr1: replica upper diode, the same size and orientation as Da..Dd, so that REP - BT = 2 V_D(I_REP) of a bridge branch} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Dr2 W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=MID}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=BT}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=BT}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=MID}
T {Dr2: replica lower diode, as Dr1} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=DTR W=3 L=0.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l25 lab=TR}
C {lab_pin.sym} 20 480 0 1 {name=l26 lab=VREF}
C {lab_pin.sym} -20 450 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 20 450 0 1 {name=l28 lab=TR}
T {DTR: W/L = 3/0.75, nf = 1: one finger of the bridge diode (the same bin, so the same Vt), fed I_TR ~10 uA: the bridge diode current density at full scale, so TR = VREF + V_D(I_TR) puts the sink-side node near VREF at full scale at every corner} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l29 lab=REP}
C {lab_pin.sym} 0 630 0 0 {name=l30 lab=BT}
T {CB: 16 x 16 um, ~0.5 pF: bootstrap of the replica top to the foot. The replica holds REP only through 2 r_d(IB/2) ~1 MOhm (16 MOhm in the null phase) against the Y and FS gates: without CB that pole sat inside the foot loop (phase margin 17 deg at ff_hot, blk_foot). With CB, REP follows BT above it, so the foot loop sees no replica pole at either bias, and T - BT holds while BT moves with the bridge current; bottom plate on BT, the node driven hard} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -450 0 0 {name=MSCN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -480 0 1 {name=l31 lab=C}
C {lab_pin.sym} 2620 -420 0 1 {name=l32 lab=CS}
C {lab_pin.sym} 2580 -450 0 0 {name=l33 lab=NULLPH}
C {lab_pin.sym} 2620 -450 0 1 {name=l34 lab=VSS}
T {MSCN: W/L = 0.42/0.15, minimum: C to CS, closed when NULLPH = 1 (C sits at 0.83..0.87 V then, where both halves of the gate conduct at 1.62 V); the gate and its wire add 1.6 fF on C when open (blk_core, tt)} 2660 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MSCP W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l35 lab=CS}
C {lab_pin.sym} 2620 -270 0 1 {name=l36 lab=C}
C {lab_pin.sym} 2580 -300 0 0 {name=l37 lab=NPH}
C {lab_pin.sym} 2620 -300 0 1 {name=l38 lab=VDD}
T {MSCP: W/L = 0.42/0.15, minimum: the PMOS half of the C-CS gate} 2660 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -150 0 0 {name=MSDN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -180 0 1 {name=l39 lab=D}
C {lab_pin.sym} 2620 -120 0 1 {name=l40 lab=DS}
C {lab_pin.sym} 2580 -150 0 0 {name=l41 lab=NULLPH}
C {lab_pin.sym} 2620 -150 0 1 {name=l42 lab=VSS}
T {MSDN: as MSCN, D to DS} 2660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MSDP W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l43 lab=DS}
C {lab_pin.sym} 2620 30 0 1 {name=l44 lab=D}
C {lab_pin.sym} 2580 0 0 0 {name=l45 lab=NPH}
C {lab_pin.sym} 2620 0 0 1 {name=l46 lab=VDD}
T {MSDP: as MSCP, D to DS} 2660 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 150 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 120 0 1 {name=l47 lab=NPH}
C {lab_pin.sym} 2620 180 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2580 150 0 0 {name=l49 lab=NULLPH}
C {lab_pin.sym} 2620 150 0 1 {name=l50 lab=VSS}
T {MIN: inverter: NPH = complement of NULLPH, minimum} 2660 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2620 330 0 1 {name=l52 lab=NPH}
C {lab_pin.sym} 2580 300 0 0 {name=l53 lab=NULLPH}
C {lab_pin.sym} 2620 300 0 1 {name=l54 lab=VDD}
T {MIP: inverter PMOS, twice the NMOS width} 2660 270 0 0 0.2 0.2 {}
