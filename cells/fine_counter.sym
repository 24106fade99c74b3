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
L 4 60 -20 60 220 {}
L 4 60 220 -60 220 {}
L 4 -60 220 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 -80 160 -60 160 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
L 4 60 120 80 120 {}
L 4 60 140 80 140 {}
L 4 60 160 80 160 {}
L 4 -80 180 -60 180 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=f1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=f2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=f3 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=f4 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=lead1 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=lead2 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=lead3 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=lead4 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=clr dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=laps0 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=laps1 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=laps2 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=pat1 dir=out}
B 5 77.5 77.5 82.5 82.5 {name=pat2 dir=out}
B 5 77.5 97.5 82.5 102.5 {name=pat3 dir=out}
B 5 77.5 117.5 82.5 122.5 {name=halt dir=out}
B 5 77.5 137.5 82.5 142.5 {name=ring_en dir=out}
B 5 77.5 157.5 82.5 162.5 {name=strobe2 dir=out}
B 5 -82.5 177.5 -77.5 182.5 {name=vdd dir=inout}
B 5 -82.5 197.5 -77.5 202.5 {name=vss dir=inout}
T {f1} -55 -8 0 0 0.15 0.15 {}
T {f2} -55 12 0 0 0.15 0.15 {}
T {f3} -55 32 0 0 0.15 0.15 {}
T {f4} -55 52 0 0 0.15 0.15 {}
T {lead1} -55 72 0 0 0.15 0.15 {}
T {lead2} -55 92 0 0 0.15 0.15 {}
T {lead3} -55 112 0 0 0.15 0.15 {}
T {lead4} -55 132 0 0 0.15 0.15 {}
T {clr} -55 152 0 0 0.15 0.15 {}
T {laps0} 20 -8 0 0 0.15 0.15 {}
T {laps1} 20 12 0 0 0.15 0.15 {}
T {laps2} 20 32 0 0 0.15 0.15 {}
T {pat1} 20 52 0 0 0.15 0.15 {}
T {pat2} 20 72 0 0 0.15 0.15 {}
T {pat3} 20 92 0 0 0.15 0.15 {}
T {halt} 20 112 0 0 0.15 0.15 {}
T {ring_en} 20 132 0 0 0.15 0.15 {}
T {strobe2} 20 152 0 0 0.15 0.15 {}
T {vdd} -55 172 0 0 0.15 0.15 {}
T {vss} -55 192 0 0 0.15 0.15 {}
T {@symname} -40 202 0 0 0.2 0.2 {}
T {@name} -40 -38 0 0 0.2 0.2 {}
