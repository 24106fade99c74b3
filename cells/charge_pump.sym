v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 60 0 80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=up dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=upb dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=dn dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=dnb dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 77.5 -77.5 82.5 {name=vbn dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=vbp dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=vdd dir=inout}
B 5 -82.5 137.5 -77.5 142.5 {name=vss dir=inout}
T {up} -55 -8 0 0 0.15 0.15 {}
T {upb} -55 12 0 0 0.15 0.15 {}
T {dn} -55 32 0 0 0.15 0.15 {}
T {dnb} -55 52 0 0 0.15 0.15 {}
T {out} 20 -8 0 0 0.15 0.15 {}
T {vbn} -55 72 0 0 0.15 0.15 {}
T {vbp} -55 92 0 0 0.15 0.15 {}
T {vdd} -55 112 0 0 0.15 0.15 {}
T {vss} -55 132 0 0 0.15 0.15 {}
T {@symname} -40 162 0 0 0.2 0.2 {}
T {@name} -40 -38 0 0 0.2 0.2 {}
