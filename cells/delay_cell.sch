v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay cell} -600 -520 0 0 0.5 0.5 {}
T {D must exceed the phase samplers' clock to q, so the selection has settled before a delayed phase reaches fine_select.} -600 -460 0 0 0.25 0.25 {}
C {ipin.sym} -580 -360 0 0 {name=p1 lab=a}
C {opin.sym} -580 -320 0 0 {name=p2 lab=y}
C {iopin.sym} -580 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -580 -240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=Mp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=m1}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {small input load on a tap} 50 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=Mn1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=m1}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=Mp2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=m1}
C {lab_pin.sym} 320 -120 0 0 {name=l11 lab=m2}
C {lab_pin.sym} 320 -150 0 0 {name=l12 lab=vdd}
T {narrow stages set D} 350 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=Mn2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l13 lab=m2}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=m1}
C {lab_pin.sym} 320 180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=Mp3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -150 0 0 {name=l18 lab=m2}
C {lab_pin.sym} 620 -120 0 0 {name=l19 lab=m3}
C {lab_pin.sym} 620 -150 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=Mn3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l21 lab=m3}
C {lab_pin.sym} 580 150 0 0 {name=l22 lab=m2}
C {lab_pin.sym} 620 180 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=Mp4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=l26 lab=m3}
C {lab_pin.sym} 920 -120 0 0 {name=l27 lab=y}
C {lab_pin.sym} 920 -150 0 0 {name=l28 lab=vdd}
T {drives a stack gate in fine_select and its wire} 950 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=Mn4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l29 lab=y}
C {lab_pin.sym} 880 150 0 0 {name=l30 lab=m3}
C {lab_pin.sym} 920 180 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=l32 lab=vss}
