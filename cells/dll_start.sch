v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {opin.sym} -400 -360 0 0 {name=p2 lab=preset}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {enable inverter} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {enable inverter} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {sharpens the switch gate} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {sharpens the switch gate} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=preset}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {pulls vctrl to vdd in about 1 ns} 1660 -60 0 0 0.2 0.2 {}
