v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
L 4 -20 -60 -20 -40 {}
T {VDD} -28 -37 0 0 0.15 0.15 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VSS dir=inout}
L 4 -20 40 -20 60 {}
T {VSS} -28 25 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=Y dir=inout}
L 4 -80 -20 -60 -20 {}
T {Y} -55 -26 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=X dir=inout}
L 4 60 -20 80 -20 {}
T {X} 55 -26 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=XS dir=inout}
L 4 -80 0 -60 0 {}
T {XS} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=Z dir=inout}
L 4 60 0 80 0 {}
T {Z} 55 -6 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBIAS dir=inout}
L 4 -80 20 -60 20 {}
T {IBIAS} -55 14 0 0 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 20 -75 0 0 0.2 0.2 {}
