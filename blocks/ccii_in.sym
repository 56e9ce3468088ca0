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
L 4 80 -120 80 340 {}
L 4 80 340 -80 340 {}
L 4 -80 340 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
L 4 -100 -100 -80 -100 {}
T {VDD} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
L 4 -100 -60 -80 -60 {}
T {VSS} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VIN dir=inout}
L 4 -100 -20 -80 -20 {}
T {VIN} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VCM dir=inout}
L 4 -100 20 -80 20 {}
T {VCM} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SHORT dir=inout}
L 4 -100 60 -80 60 {}
T {SHORT} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=X dir=inout}
L 4 80 -100 100 -100 {}
T {X} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=XS dir=inout}
L 4 80 -60 100 -60 {}
T {XS} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ZP dir=inout}
L 4 80 -20 100 -20 {}
T {ZP} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ZN dir=inout}
L 4 80 20 100 20 {}
T {ZN} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=IBIAS dir=inout}
L 4 80 60 100 60 {}
T {IBIAS} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=N0 dir=inout}
L 4 -100 100 -80 100 {}
T {N0} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=N1 dir=inout}
L 4 -100 140 -80 140 {}
T {N1} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=N2 dir=inout}
L 4 -100 180 -80 180 {}
T {N2} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=N3 dir=inout}
L 4 -100 220 -80 220 {}
T {N3} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=N4 dir=inout}
L 4 -100 260 -80 260 {}
T {N4} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=N5 dir=inout}
L 4 -100 300 -80 300 {}
T {N5} -75 294 0 0 0.2 0.2 {}
T {@symname} -30 100 0 0 0.2 0.2 {}
T {@name} 0 -140 0 0 0.2 0.2 {}
