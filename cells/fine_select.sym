v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 4 -100 -180 -80 -180 {}
T {p1} -75 -186 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=p1 dir=in}
L 4 -100 -160 -80 -160 {}
T {p2} -75 -166 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=p2 dir=in}
L 4 -100 -140 -80 -140 {}
T {p3} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=p3 dir=in}
L 4 -100 -120 -80 -120 {}
T {p4} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=p4 dir=in}
L 4 -100 -100 -80 -100 {}
T {k1} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=k1 dir=in}
L 4 -100 -80 -80 -80 {}
T {kb1} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=kb1 dir=in}
L 4 -100 -60 -80 -60 {}
T {k2} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=k2 dir=in}
L 4 -100 -40 -80 -40 {}
T {kb2} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=kb2 dir=in}
L 4 -100 -20 -80 -20 {}
T {k3} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=k3 dir=in}
L 4 -100 0 -80 0 {}
T {kb3} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=kb3 dir=in}
L 4 -100 20 -80 20 {}
T {k4} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=k4 dir=in}
L 4 -100 40 -80 40 {}
T {kb4} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=kb4 dir=in}
L 4 -100 60 -80 60 {}
T {stop_s} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=stop_s dir=in}
L 4 -100 80 -80 80 {}
T {stop_d} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=stop_d dir=in}
L 4 80 -180 100 -180 {}
T {fine_start} 20 -186 0 0 0.15 0.15 {}
B 5 97.5 -182.5 102.5 -177.5 {name=fine_start dir=out}
L 4 80 -160 100 -160 {}
T {fine_stop} 25 -166 0 0 0.15 0.15 {}
B 5 97.5 -162.5 102.5 -157.5 {name=fine_stop dir=out}
L 4 -100 160 -80 160 {}
T {vdd} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout}
L 4 -100 180 -80 180 {}
T {vss} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout}
T {@symname} -40 205 0 0 0.2 0.2 {}
T {@name} -40 -220 0 0 0.2 0.2 {}
