v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {opin.sym} -400 -360 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input stage} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input stage} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ab}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives a strobe fan-out} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ab}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a strobe fan-out} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ab}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
