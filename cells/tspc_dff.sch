v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=rn}
C {opin.sym} -400 -280 0 0 {name=p4 lab=q}
C {opin.sym} -400 -240 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {Written by cells/generate/capture.py from its device table; edit the table and run make schematics.} -400 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage pull-up} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tspc_a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage clock switch} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=tspc_a}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage pull-down} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of y} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=tspc_b}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {blocks precharge in reset} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=tspc_b}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=y}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate, sized for speed} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=y}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=x}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=tspc_c}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate clock foot} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=tspc_c}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset clears y, so nb rises} 440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=y}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 420 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MP9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output stage pull-up} 840 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 290 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=y}
C {lab_pin.sym} 820 350 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 820 320 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MN10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stage stack} 1240 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 1180 320 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1220 350 0 0 {name=l39 lab=tspc_d}
C {lab_pin.sym} 1220 320 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MN11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stage stack} 1640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 290 0 0 {name=l41 lab=tspc_d}
C {lab_pin.sym} 1580 320 0 0 {name=l42 lab=y}
C {lab_pin.sym} 1620 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=MP12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, clock low} 2040 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 290 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 320 0 0 {name=l46 lab=q}
C {lab_pin.sym} 2020 350 0 0 {name=l47 lab=qb}
C {lab_pin.sym} 2020 320 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN13 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, clock low} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l49 lab=qb}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=q}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset polarity} 440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 610 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 640 0 0 {name=l54 lab=rn}
C {lab_pin.sym} 420 670 0 0 {name=l55 lab=rst}
C {lab_pin.sym} 420 640 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset polarity} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 610 0 0 {name=l57 lab=rst}
C {lab_pin.sym} 780 640 0 0 {name=l58 lab=rn}
C {lab_pin.sym} 820 670 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 640 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MP15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 610 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 640 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1220 670 0 0 {name=l63 lab=q}
C {lab_pin.sym} 1220 640 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=MN15 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output} 1640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 610 0 0 {name=l65 lab=q}
C {lab_pin.sym} 1580 640 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1620 670 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 640 0 0 {name=l68 lab=vss}
