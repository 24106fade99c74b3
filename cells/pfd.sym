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
L 4 60 -20 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ref dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=fb dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=up dir=out}
B 5 77.5 17.5 82.5 22.5 {name=upb dir=out}
B 5 77.5 37.5 82.5 42.5 {name=dn dir=out}
B 5 77.5 57.5 82.5 62.5 {name=dnb dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {ref} -55 -8 0 0 0.15 0.15 {}
T {fb} -55 12 0 0 0.15 0.15 {}
T {en} -55 32 0 0 0.15 0.15 {}
T {up} 20 -8 0 0 0.15 0.15 {}
T {upb} 20 12 0 0 0.15 0.15 {}
T {dn} 20 32 0 0 0.15 0.15 {}
T {dnb} 20 52 0 0 0.15 0.15 {}
T {vdd} -55 52 0 0 0.15 0.15 {}
T {vss} -55 72 0 0 0.15 0.15 {}
T {@symname} -40 102 0 0 0.2 0.2 {}
T {@name} -40 -38 0 0 0.2 0.2 {}
