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
L 4 60 -20 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=preset dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {en} -55 -8 0 0 0.15 0.15 {}
T {preset} 20 -8 0 0 0.15 0.15 {}
T {vdd} -55 12 0 0 0.15 0.15 {}
T {vss} -55 32 0 0 0.15 0.15 {}
T {@symname} -40 62 0 0 0.2 0.2 {}
T {@name} -40 -38 0 0 0.2 0.2 {}
