v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
T {a} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=a dir=in}
L 4 -80 -50 -60 -50 {}
T {b} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=b dir=in}
L 4 -80 -30 -60 -30 {}
T {sel} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=sel dir=in}
L 4 -80 -10 -60 -10 {}
T {rst} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rst dir=in}
L 4 -80 10 -60 10 {}
T {clr} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clr dir=in}
L 4 60 -70 80 -70 {}
T {y} 47 -76 0 0 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=y dir=out}
L 4 -80 30 -60 30 {}
T {vctrl} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vctrl dir=in}
L 4 -80 50 -60 50 {}
T {vdd} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vdd dir=inout}
L 4 -80 70 -60 70 {}
T {vss} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vss dir=inout}
T {@symname} -40 95 0 0 0.2 0.2 {}
T {@name} -40 -110 0 0 0.2 0.2 {}
