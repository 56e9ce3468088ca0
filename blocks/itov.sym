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
B 5 -22.5 -222.5 -17.5 -217.5 {name=VDD dir=inout}
L 4 -20 -220 -20 -200 {}
T {VDD} -17 -197 0 0 0.15 0.15 {}
B 5 -22.5 217.5 -17.5 222.5 {name=VSS dir=inout}
L 4 -20 200 -20 220 {}
T {VSS} -17 185 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VREC dir=inout}
L 4 -100 -180 -80 -180 {}
T {VREC} -75 -185 0 0 0.15 0.15 {}
B 5 97.5 -182.5 102.5 -177.5 {name=VOUT dir=inout}
L 4 80 -180 100 -180 {}
T {VOUT} 75 -185 0 1 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=VREF dir=inout}
L 4 -100 -160 -80 -160 {}
T {VREF} -75 -165 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=IDAC dir=inout}
L 4 -100 -140 -80 -140 {}
T {IDAC} -75 -145 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=D0 dir=inout}
L 4 -100 -120 -80 -120 {}
T {D0} -75 -125 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=D1 dir=inout}
L 4 -100 -100 -80 -100 {}
T {D1} -75 -105 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=D2 dir=inout}
L 4 -100 -80 -80 -80 {}
T {D2} -75 -85 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=D3 dir=inout}
L 4 -100 -60 -80 -60 {}
T {D3} -75 -65 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D4 dir=inout}
L 4 -100 -40 -80 -40 {}
T {D4} -75 -45 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D5 dir=inout}
L 4 -100 -20 -80 -20 {}
T {D5} -75 -25 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SHORT dir=inout}
L 4 -100 0 -80 0 {}
T {SHORT} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BYP dir=inout}
L 4 -100 20 -80 20 {}
T {BYP} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=HOLD dir=inout}
L 4 -100 40 -80 40 {}
T {HOLD} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CREF dir=inout}
L 4 -100 60 -80 60 {}
T {CREF} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SWAP dir=inout}
L 4 -100 80 -80 80 {}
T {SWAP} -75 75 0 0 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=CP dir=inout}
L 4 80 -140 100 -140 {}
T {CP} 75 -145 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=CN dir=inout}
L 4 80 -120 100 -120 {}
T {CN} 75 -125 0 1 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -235 0 0 0.2 0.2 {}
