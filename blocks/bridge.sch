v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bridge: current-biased diode bridge of errand-bridge and its two-diode replica.} -400 -520 0 0 0.2 0.2 {}
T {Da T->C, Db T->D, Dc C->BT, Dd D->BT; replica REP->MID->BT, fed I_REP = 71 nA (one bias unit).} -400 -500 0 0 0.2 0.2 {}
T {Each device is a diode-connected pfet_01v8_lvt in its own n-well, body tied to its source.} -400 -480 0 0 0.2 0.2 {}
T {T - BT = 2 V_D(71 nA) makes Ia*Ic = Ib*Id = (71 nA)^2, so the current into T is sqrt(I^2 + IB^2).} -400 -460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=T}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=C}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=D}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=BT}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=REP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=Da W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=T}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=C}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=C}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -170 0 0 {name=Db W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l5 lab=T}
C {lab_pin.sym} 20 -140 0 1 {name=l6 lab=D}
C {lab_pin.sym} -20 -170 0 0 {name=l7 lab=D}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -40 0 0 {name=Dc W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l9 lab=C}
C {lab_pin.sym} 20 -10 0 1 {name=l10 lab=BT}
C {lab_pin.sym} -20 -40 0 0 {name=l11 lab=BT}
C {lab_pin.sym} 20 -40 0 1 {name=l12 lab=C}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 90 0 0 {name=Dd W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l13 lab=D}
C {lab_pin.sym} 20 120 0 1 {name=l14 lab=BT}
C {lab_pin.sym} -20 90 0 0 {name=l15 lab=BT}
C {lab_pin.sym} 20 90 0 1 {name=l16 lab=D}
T {Da..Dd: W/L = 6/0.75, nf = 2 (two 3 um fingers, the drain, which is the gate node, in the shared middle diffusion): W/L = 8 keeps 70 nA in weak inversion; L = 0.75 um lifts V_D(70 nA) clear of the short-L roll-off (0.13 V at ff_hot, where L = 0.5 um gives 0.07 V and the diodes leave saturation), and W = 6 um keeps the C/D node near its 30 fF share (22 fF of devices + CW1/CW2)} 60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=Dr1 W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=REP}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=MID}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=MID}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=REP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 390 0 0 {name=Dr2 W=6 L=0.75 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 360 0 1 {name=l21 lab=MID}
C {lab_pin.sym} 20 420 0 1 {name=l22 lab=BT}
C {lab_pin.sym} -20 390 0 0 {name=l23 lab=BT}
C {lab_pin.sym} 20 390 0 1 {name=l24 lab=MID}
T {Dr1, Dr2: replica, the same size and orientation as Da..Dd so that REP - BT = 2 V_D(71 nA) of a bridge branch} 60 220 0 0 0.2 0.2 {}
C {capa.sym} 900 -300 0 0 {name=CW1 m=1 value=7f}
C {lab_pin.sym} 900 -330 0 0 {name=l25 lab=C}
C {lab_pin.sym} 900 -270 0 0 {name=l26 lab=0}
T {CW1: n-well of Dc (about 4.5 x 4.5 um, ~5 fF to substrate) + 2 fF wire} 940 -310 0 0 0.2 0.2 {}
C {capa.sym} 900 -190 0 0 {name=CW2 m=1 value=7f}
C {lab_pin.sym} 900 -220 0 0 {name=l27 lab=D}
C {lab_pin.sym} 900 -160 0 0 {name=l28 lab=0}
T {CW2: n-well of Dd (~5 fF) + 2 fF wire} 940 -200 0 0 0.2 0.2 {}
C {capa.sym} 900 -80 0 0 {name=CW3 m=1 value=14f}
C {lab_pin.sym} 900 -110 0 0 {name=l29 lab=T}
C {lab_pin.sym} 900 -50 0 0 {name=l30 lab=0}
T {CW3: n-wells of Da and Db (2 x 5 fF) + 4 fF wire to the X stage} 940 -90 0 0 0.2 0.2 {}
C {capa.sym} 900 30 0 0 {name=CW4 m=1 value=6f}
C {lab_pin.sym} 900 0 0 0 {name=l31 lab=MID}
C {lab_pin.sym} 900 60 0 0 {name=l32 lab=0}
T {CW4: n-well of Dr2 (~5 fF) + 1 fF wire} 940 20 0 0 0.2 0.2 {}
C {capa.sym} 900 140 0 0 {name=CW5 m=1 value=8f}
C {lab_pin.sym} 900 110 0 0 {name=l33 lab=REP}
C {lab_pin.sym} 900 170 0 0 {name=l34 lab=0}
T {CW5: n-well of Dr1 (~5 fF) + 3 fF wire to ccii_out Y} 940 130 0 0 0.2 0.2 {}
T {Estimated loads to the substrate: the bridge has no VSS port, so CW1..CW5 return to the global ground node 0 (the substrate, VSS).} 900 260 0 0 0.2 0.2 {}
