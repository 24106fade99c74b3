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
L 4 60 -20 60 240 {}
L 4 60 240 -60 240 {}
L 4 -60 240 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 -80 160 -60 160 {}
L 4 -80 180 -60 180 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 -80 200 -60 200 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=p1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=p2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=p3 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=p4 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=k1 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=k2 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=k3 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=k4 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=stop_d dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=clr dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=fine_start dir=out}
B 5 77.5 17.5 82.5 22.5 {name=fine_stop dir=out}
B 5 -82.5 197.5 -77.5 202.5 {name=vdd dir=inout}
B 5 -82.5 217.5 -77.5 222.5 {name=vss dir=inout}
T {p1} -55 -8 0 0 0.15 0.15 {}
T {p2} -55 12 0 0 0.15 0.15 {}
T {p3} -55 32 0 0 0.15 0.15 {}
T {p4} -55 52 0 0 0.15 0.15 {}
T {k1} -55 72 0 0 0.15 0.15 {}
T {k2} -55 92 0 0 0.15 0.15 {}
T {k3} -55 112 0 0 0.15 0.15 {}
T {k4} -55 132 0 0 0.15 0.15 {}
T {stop_d} -55 152 0 0 0.15 0.15 {}
T {clr} -55 172 0 0 0.15 0.15 {}
T {fine_start} 20 -8 0 0 0.15 0.15 {}
T {fine_stop} 20 12 0 0 0.15 0.15 {}
T {vdd} -55 192 0 0 0.15 0.15 {}
T {vss} -55 212 0 0 0.15 0.15 {}
T {@symname} -40 222 0 0 0.2 0.2 {}
T {@name} -40 -38 0 0 0.2 0.2 {}
