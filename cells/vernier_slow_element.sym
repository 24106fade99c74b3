v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
T {a} -55 -96 0 0 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=a dir=in}
L 4 -80 -70 -60 -70 {}
T {b} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=b dir=in}
L 4 -80 -50 -60 -50 {}
T {rst} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=rst dir=in}
L 4 -80 -30 -60 -30 {}
T {clr} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=clr dir=in}
L 4 60 -90 80 -90 {}
T {y} 47 -96 0 0 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=y dir=out}
L 4 -80 -10 -60 -10 {}
T {vctrl} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vctrl dir=in}
L 4 -80 10 -60 10 {}
T {band1} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=band1 dir=in}
L 4 -80 30 -60 30 {}
T {band0} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=band0 dir=in}
L 4 -80 70 -60 70 {}
T {vdd} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vdd dir=inout}
L 4 -80 90 -60 90 {}
T {vss} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vss dir=inout}
T {@symname} -40 115 0 0 0.2 0.2 {}
T {@name} -40 -130 0 0 0.2 0.2 {}
