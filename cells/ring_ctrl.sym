v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
T {start} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=start dir=in}
L 4 -80 -10 -60 -10 {}
T {rn} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rn dir=in}
L 4 60 -30 80 -30 {}
T {sel} 35 -36 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=sel dir=out}
L 4 60 -10 80 -10 {}
T {clr} 35 -16 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=clr dir=out}
L 4 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
T {@symname} -40 55 0 0 0.2 0.2 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
