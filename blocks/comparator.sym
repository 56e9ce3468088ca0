v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp lp=@lp nfp=@nfp wt=@wt lt=@lt"
template="name=x1 wp=120 lp=5 nfp=12 wt=2 lt=4"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VDD dir=inout}
L 4 -20 -120 -20 -100 {}
T {VDD} -17 -97 0 0 0.15 0.15 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VSS dir=inout}
L 4 -20 100 -20 120 {}
T {VSS} -17 85 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=inout}
L 4 -100 -80 -80 -80 {}
T {INP} -75 -85 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INN dir=inout}
L 4 -100 -60 -80 -60 {}
T {INN} -75 -65 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=inout}
L 4 -100 -40 -80 -40 {}
T {CLK} -75 -45 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=OUT dir=inout}
L 4 80 -80 100 -80 {}
T {OUT} 75 -85 0 1 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IBIAS dir=inout}
L 4 -100 -20 -80 -20 {}
T {IBIAS} -75 -25 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -135 0 0 0.2 0.2 {}
T {wp=@wp lp=@lp nfp=@nfp wt=@wt lt=@lt} -75 70 0 0 0.12 0.12 {}
