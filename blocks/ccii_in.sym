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
L 4 80 -120 80 500 {}
L 4 80 500 -80 500 {}
L 4 -80 500 -80 -120 {}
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
B 5 97.5 97.5 102.5 102.5 {name=VREF dir=inout}
L 4 80 100 100 100 {}
T {VREF} 75 94 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=BAL dir=inout}
L 4 80 140 100 140 {}
T {BAL} 75 134 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=TN dir=inout}
L 4 80 180 100 180 {}
T {TN} 75 174 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=TP dir=inout}
L 4 80 220 100 220 {}
T {TP} 75 214 0 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=B0 dir=inout}
L 4 80 260 100 260 {}
T {B0} 75 254 0 1 0.2 0.2 {}
B 5 97.5 297.5 102.5 302.5 {name=B1 dir=inout}
L 4 80 300 100 300 {}
T {B1} 75 294 0 1 0.2 0.2 {}
B 5 97.5 337.5 102.5 342.5 {name=B2 dir=inout}
L 4 80 340 100 340 {}
T {B2} 75 334 0 1 0.2 0.2 {}
B 5 97.5 377.5 102.5 382.5 {name=B3 dir=inout}
L 4 80 380 100 380 {}
T {B3} 75 374 0 1 0.2 0.2 {}
B 5 97.5 417.5 102.5 422.5 {name=B4 dir=inout}
L 4 80 420 100 420 {}
T {B4} 75 414 0 1 0.2 0.2 {}
B 5 97.5 457.5 102.5 462.5 {name=B5 dir=inout}
L 4 80 460 100 460 {}
T {B5} 75 454 0 1 0.2 0.2 {}
T {@symname} -30 100 0 0 0.2 0.2 {}
T {@name} 0 -140 0 0 0.2 0.2 {}
