v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/generate/dll.py from its device table; edit the table and run make schematics.} -400 -480 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbcn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vbcp}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=en}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail, 40 uA} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=f1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {input pair in weak inversion} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=f2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {input pair in weak inversion} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=f1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {folding source, 40 uA} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=f2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {folding source, 40 uA} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=o1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbcp}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=f1}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {PMOS cascode} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vbcp}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=f2}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {PMOS cascode} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=o1}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=vbcn}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=m1}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {NMOS cascode} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=vbcn}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=m2}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {NMOS cascode} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN6 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=o1}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
T {wide-swing mirror, 20 uA} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN7 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=m2}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
T {wide-swing mirror, 20 uA} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=en}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vss}
T {enable inverter} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=enb}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=en}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {enable inverter} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=inn}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=inp}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
T {ties inn to inp while disabled} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l57 lab=inn}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=en}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=inp}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vdd}
T {ties inn to inp while disabled} 860 540 0 0 0.2 0.2 {}
