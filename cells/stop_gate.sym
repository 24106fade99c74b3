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
T {stop} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=stop dir=in}
L 4 -80 -10 -60 -10 {}
T {open} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=open dir=in}
L 4 -80 10 -60 10 {}
T {clr} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clr dir=in}
L 4 60 -30 80 -30 {}
T {stop_s} 25 -36 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=stop_s dir=out}
L 4 -80 30 -60 30 {}
T {vdd} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vdd dir=inout}
L 4 -80 50 -60 50 {}
T {vss} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vss dir=inout}
T {@symname} -40 55 0 0 0.2 0.2 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
