v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
L 4 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=inout}
L 4 -100 0 -80 0 {}
T {VIN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VCM dir=inout}
L 4 -100 40 -80 40 {}
T {VCM} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SHORT dir=inout}
L 4 -100 80 -80 80 {}
T {SHORT} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=X dir=inout}
L 4 80 -80 100 -80 {}
T {X} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=XS dir=inout}
L 4 80 -40 100 -40 {}
T {XS} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ZP dir=inout}
L 4 80 0 100 0 {}
T {ZP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ZN dir=inout}
L 4 80 40 100 40 {}
T {ZN} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=IBIAS dir=inout}
L 4 80 80 100 80 {}
T {IBIAS} 75 74 0 1 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -120 0 0 0.2 0.2 {}
