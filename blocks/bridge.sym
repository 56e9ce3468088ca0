v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=T dir=inout}
L 4 -20 -50 -20 -30 {}
T {T} -28 -27 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=C dir=inout}
L 4 -80 -10 -60 -10 {}
T {C} -55 -16 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=D dir=inout}
L 4 60 -10 80 -10 {}
T {D} 55 -16 0 1 0.15 0.15 {}
B 5 -22.5 47.5 -17.5 52.5 {name=BT dir=inout}
L 4 -20 30 -20 50 {}
T {BT} -28 15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=REP dir=inout}
L 4 -80 10 -60 10 {}
T {REP} -55 4 0 0 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 20 -65 0 0 0.2 0.2 {}
