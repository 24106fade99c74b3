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
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vbn dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vbp dir=out}
B 5 77.5 37.5 82.5 42.5 {name=vbcn dir=out}
B 5 77.5 57.5 82.5 62.5 {name=vbcp dir=out}
B 5 77.5 77.5 82.5 82.5 {name=vref dir=out}
B 5 77.5 97.5 82.5 102.5 {name=vmid dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {en} -55 -8 0 0 0.15 0.15 {}
T {vbn} 20 -8 0 0 0.15 0.15 {}
T {vbp} 20 12 0 0 0.15 0.15 {}
T {vbcn} 20 32 0 0 0.15 0.15 {}
T {vbcp} 20 52 0 0 0.15 0.15 {}
T {vref} 20 72 0 0 0.15 0.15 {}
T {vmid} 20 92 0 0 0.15 0.15 {}
T {vdd} -55 12 0 0 0.15 0.15 {}
T {vss} -55 32 0 0 0.15 0.15 {}
T {@symname} -40 122 0 0 0.2 0.2 {}
T {@name} -40 -38 0 0 0.2 0.2 {}
