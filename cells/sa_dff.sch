v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -320 0 0 {name=p3 lab=q}
C {opin.sym} -400 -280 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {Written by cells/generate/capture.py from its device table; edit the table and run make schematics.} -400 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input buffer, its delay centres the aperture} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=da}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input buffer, its delay centres the aperture} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=da}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP0 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input buffer} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=da}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=dp}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input buffer} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=dp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=da}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP17 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement input, fast so that both gates are never low} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=dp}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {complement input, fast so that both gates are never low} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=dn}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=dp}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail switch} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MN3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair} 440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=left}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=dp}
C {lab_pin.sym} 420 350 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 420 320 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MN4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair} 840 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 290 0 0 {name=l33 lab=right}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 820 350 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 820 320 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MN5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross-coupled NMOS} 1240 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=sb}
C {lab_pin.sym} 1180 320 0 0 {name=l38 lab=rb}
C {lab_pin.sym} 1220 350 0 0 {name=l39 lab=left}
C {lab_pin.sym} 1220 320 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MN6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross-coupled NMOS} 1640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 290 0 0 {name=l41 lab=rb}
C {lab_pin.sym} 1580 320 0 0 {name=l42 lab=sb}
C {lab_pin.sym} 1620 350 0 0 {name=l43 lab=right}
C {lab_pin.sym} 1620 320 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=MP7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled PMOS} 2040 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 290 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 320 0 0 {name=l46 lab=rb}
C {lab_pin.sym} 2020 350 0 0 {name=l47 lab=sb}
C {lab_pin.sym} 2020 320 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled PMOS} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=sb}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=rb}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MP9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge} 440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 610 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 640 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 420 670 0 0 {name=l55 lab=sb}
C {lab_pin.sym} 420 640 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MP10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 610 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 640 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 820 670 0 0 {name=l59 lab=rb}
C {lab_pin.sym} 820 640 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of internal node} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 610 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 640 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1220 670 0 0 {name=l63 lab=left}
C {lab_pin.sym} 1220 640 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 640 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of internal node} 1640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 610 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 640 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1620 670 0 0 {name=l67 lab=right}
C {lab_pin.sym} 1620 640 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 640 0 0 {name=MP13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {set polarity} 2040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 610 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1980 640 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 2020 670 0 0 {name=l71 lab=s}
C {lab_pin.sym} 2020 640 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set polarity} 40 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=s}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=sb}
C {lab_pin.sym} 20 990 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=MP14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset polarity} 440 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 930 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 380 960 0 0 {name=l78 lab=rb}
C {lab_pin.sym} 420 990 0 0 {name=l79 lab=r}
C {lab_pin.sym} 420 960 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=MN14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset polarity} 840 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 930 0 0 {name=l81 lab=r}
C {lab_pin.sym} 780 960 0 0 {name=l82 lab=rb}
C {lab_pin.sym} 820 990 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 960 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MP15 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {set drives q high} 1240 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 930 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 960 0 0 {name=l86 lab=sb}
C {lab_pin.sym} 1220 990 0 0 {name=l87 lab=q}
C {lab_pin.sym} 1220 960 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MN15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset drives q low} 1640 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 930 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1580 960 0 0 {name=l90 lab=r}
C {lab_pin.sym} 1620 990 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1620 960 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 960 0 0 {name=MP16 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset drives qb high} 2040 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 930 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1980 960 0 0 {name=l94 lab=rb}
C {lab_pin.sym} 2020 990 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 2020 960 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MN16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set drives qb low} 40 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1250 0 0 {name=l97 lab=qb}
C {lab_pin.sym} -20 1280 0 0 {name=l98 lab=s}
C {lab_pin.sym} 20 1310 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1280 0 0 {name=MP18 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak hold, clock low} 440 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1250 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 380 1280 0 0 {name=l102 lab=q}
C {lab_pin.sym} 420 1310 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 420 1280 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1280 0 0 {name=MN18 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak hold, clock low} 840 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1250 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 780 1280 0 0 {name=l106 lab=q}
C {lab_pin.sym} 820 1310 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 1280 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1280 0 0 {name=MP19 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak hold, clock low} 1240 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1250 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1180 1280 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 1220 1310 0 0 {name=l111 lab=q}
C {lab_pin.sym} 1220 1280 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1280 0 0 {name=MN19 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak hold, clock low} 1640 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1250 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1580 1280 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 1620 1310 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 1280 0 0 {name=l116 lab=vss}
