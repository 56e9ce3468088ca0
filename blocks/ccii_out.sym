v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
B 5 -32.5 -82.5 -27.5 -77.5 {name=VDD dir=inout}
L 4 -30 -80 -30 -60 {}
T {VDD} -38 -57 0 0 0.15 0.15 {}
B 5 -32.5 77.5 -27.5 82.5 {name=VSS dir=inout}
L 4 -30 60 -30 80 {}
T {VSS} -38 45 0 0 0.15 0.15 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=Y dir=inout}
L 4 -90 -40 -70 -40 {}
T {Y} -65 -46 0 0 0.15 0.15 {}
B 5 87.5 -42.5 92.5 -37.5 {name=X dir=inout}
L 4 70 -40 90 -40 {}
T {X} 65 -46 0 1 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=XS dir=inout}
L 4 -90 -20 -70 -20 {}
T {XS} -65 -26 0 0 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=Z dir=inout}
L 4 70 -20 90 -20 {}
T {Z} 65 -26 0 1 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=IBIAS dir=inout}
L 4 -90 0 -70 0 {}
T {IBIAS} -65 -6 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=TR dir=inout}
L 4 -90 40 -70 40 {}
T {TR} -65 34 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=FS dir=inout}
L 4 -90 20 -70 20 {}
T {FS} -65 14 0 0 0.15 0.15 {}
B 5 87.5 -2.5 92.5 2.5 {name=BT dir=inout}
L 4 70 0 90 0 {}
T {BT} 65 -6 0 1 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 20 -95 0 0 0.2 0.2 {}
