v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -40 {}
L 4 -80 -20 -60 -20 {}
T {s} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=s dir=in}
L 4 -80 0 -60 0 {}
T {f} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=f dir=in}
L 4 -80 20 -60 20 {}
T {clr} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clr dir=in}
L 4 60 -20 80 -20 {}
T {lead} 35 -26 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=lead dir=out}
L 4 -80 40 -60 40 {}
T {vdd} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 4 -80 60 -60 60 {}
T {vss} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
