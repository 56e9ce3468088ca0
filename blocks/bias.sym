v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -120 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 0 120 0 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=inout}
L 4 -100 0 -80 0 {}
B 5 97.5 -102.5 102.5 -97.5 {name=IB_CIN dir=inout}
L 4 80 -100 100 -100 {}
B 5 97.5 -72.5 102.5 -67.5 {name=IB_COUT dir=inout}
L 4 80 -70 100 -70 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IB_CMP dir=inout}
L 4 80 -40 100 -40 {}
B 5 97.5 -12.5 102.5 -7.5 {name=IS_X dir=inout}
L 4 80 -10 100 -10 {}
B 5 97.5 17.5 102.5 22.5 {name=IS_REC dir=inout}
L 4 80 20 100 20 {}
B 5 97.5 47.5 102.5 52.5 {name=I_REP dir=inout}
L 4 80 50 100 50 {}
B 5 97.5 77.5 102.5 82.5 {name=I_DAC dir=inout}
L 4 80 80 100 80 {}
B 5 97.5 107.5 102.5 112.5 {name=I_OFS dir=inout}
L 4 80 110 100 110 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 0 -160 0 0 0.2 0.2 {}
T {IREF} -75 -8 0 0 0.15 0.15 {}
T {IB_CIN} 75 -108 0 1 0.15 0.15 {}
T {IB_COUT} 75 -78 0 1 0.15 0.15 {}
T {IB_CMP} 75 -48 0 1 0.15 0.15 {}
T {IS_X} 75 -18 0 1 0.15 0.15 {}
T {IS_REC} 75 12 0 1 0.15 0.15 {}
T {I_REP} 75 42 0 1 0.15 0.15 {}
T {I_DAC} 75 72 0 1 0.15 0.15 {}
T {I_OFS} 75 102 0 1 0.15 0.15 {}
