v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
L 4 0 -220 0 -200 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 4 0 200 0 220 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IREF dir=inout}
L 4 -100 -30 -80 -30 {}
T {IREF} -75 -38 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=NULLPH dir=inout}
L 4 -100 30 -80 30 {}
T {NULLPH} -75 22 0 0 0.15 0.15 {}
B 5 97.5 -172.5 102.5 -167.5 {name=IB_CIN dir=inout}
L 4 80 -170 100 -170 {}
T {IB_CIN} 75 -178 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=IB_COUT dir=inout}
L 4 80 -140 100 -140 {}
T {IB_COUT} 75 -148 0 1 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=IB_CMP dir=inout}
L 4 80 -110 100 -110 {}
T {IB_CMP} 75 -118 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=IB_NCMP dir=inout}
L 4 80 -80 100 -80 {}
T {IB_NCMP} 75 -88 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=IS_X dir=inout}
L 4 80 -50 100 -50 {}
T {IS_X} 75 -58 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=IS_REC dir=inout}
L 4 80 -20 100 -20 {}
T {IS_REC} 75 -28 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=I_REP dir=inout}
L 4 80 10 100 10 {}
T {I_REP} 75 2 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=I_TR dir=inout}
L 4 80 40 100 40 {}
T {I_TR} 75 32 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=IS_F dir=inout}
L 4 80 70 100 70 {}
T {IS_F} 75 62 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=I_DAC dir=inout}
L 4 80 100 100 100 {}
T {I_DAC} 75 92 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=I_OFS dir=inout}
L 4 80 130 100 130 {}
T {I_OFS} 75 122 0 1 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 0 -240 0 0 0.2 0.2 {}
