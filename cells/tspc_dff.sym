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
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=rn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {d} -55 -8 0 0 0.15 0.15 {}
T {clk} -55 12 0 0 0.15 0.15 {}
T {rn} -55 32 0 0 0.15 0.15 {}
T {q} 20 -8 0 0 0.15 0.15 {}
T {qb} 20 12 0 0 0.15 0.15 {}
T {vdd} -55 52 0 0 0.15 0.15 {}
T {vss} -55 72 0 0 0.15 0.15 {}
T {@symname} -40 82 0 0 0.2 0.2 {}
T {@name} -40 -38 0 0 0.2 0.2 {}
