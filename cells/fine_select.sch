v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=p1}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=p2}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=p3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=p4}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=k1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=k2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=k3}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=k4}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=stop_d}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=clr}
C {opin.sym} -400 0 0 0 {name=p11 lab=fine_start}
C {opin.sym} -400 40 0 0 {name=p12 lab=fine_stop}
C {iopin.sym} -400 80 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p14 lab=vss}
T {Written by cells/generate/capture.py from its device table; edit the table and run make schematics.} -400 -480 0 0 0.25 0.25 {}
T {A false mux edge at a selection change clocks settled=0 into the fine_stop flip-flop.} -400 -570 0 0 0.25 0.25 {}
T {settled rises with the replica edge, after the slowest decode and one residue before the earliest valid phase edge.} -400 -540 0 0 0.25 0.25 {}
T {The pattern 1111 selects no phase, it cannot occur with two or three adjacent phases high.} -400 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase sample complement} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=k1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=kb1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN11 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phase sample complement} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=kb1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=k1}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase sample complement} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=k2}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=kb2}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN12 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phase sample complement} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=kb2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=k2}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase sample complement} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=k3}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=kb3}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN13 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phase sample complement} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=kb3}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=k3}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MP14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase sample complement} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=k4}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=kb4}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MN14 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phase sample complement} 440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=kb4}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=k4}
C {lab_pin.sym} 420 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MP21a l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k=1, selects p3, stacked PMOS widened} 840 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 290 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=kb1}
C {lab_pin.sym} 820 350 0 0 {name=l35 lab=n21_p1}
C {lab_pin.sym} 820 320 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=MP21b l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k=1, selects p3, stacked PMOS widened} 1240 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=n21_p1}
C {lab_pin.sym} 1180 320 0 0 {name=l38 lab=k2}
C {lab_pin.sym} 1220 350 0 0 {name=l39 lab=sel1}
C {lab_pin.sym} 1220 320 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MN21a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k=1, selects p3} 1640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 290 0 0 {name=l41 lab=sel1}
C {lab_pin.sym} 1580 320 0 0 {name=l42 lab=kb1}
C {lab_pin.sym} 1620 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=MN21b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k=1, selects p3} 2040 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 290 0 0 {name=l45 lab=sel1}
C {lab_pin.sym} 1980 320 0 0 {name=l46 lab=k2}
C {lab_pin.sym} 2020 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP22a l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k=2, selects p4, stacked PMOS widened} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=kb2}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=n22_p1}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MP22b l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k=2, selects p4, stacked PMOS widened} 440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 610 0 0 {name=l53 lab=n22_p1}
C {lab_pin.sym} 380 640 0 0 {name=l54 lab=k3}
C {lab_pin.sym} 420 670 0 0 {name=l55 lab=sel2}
C {lab_pin.sym} 420 640 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MN22a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k=2, selects p4} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 610 0 0 {name=l57 lab=sel2}
C {lab_pin.sym} 780 640 0 0 {name=l58 lab=kb2}
C {lab_pin.sym} 820 670 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 640 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MN22b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k=2, selects p4} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 610 0 0 {name=l61 lab=sel2}
C {lab_pin.sym} 1180 640 0 0 {name=l62 lab=k3}
C {lab_pin.sym} 1220 670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 640 0 0 {name=MP23a l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k=3, selects p1, stacked PMOS widened} 1640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 610 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 640 0 0 {name=l66 lab=kb3}
C {lab_pin.sym} 1620 670 0 0 {name=l67 lab=n23_p1}
C {lab_pin.sym} 1620 640 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 640 0 0 {name=MP23b l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k=3, selects p1, stacked PMOS widened} 2040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 610 0 0 {name=l69 lab=n23_p1}
C {lab_pin.sym} 1980 640 0 0 {name=l70 lab=k4}
C {lab_pin.sym} 2020 670 0 0 {name=l71 lab=sel3}
C {lab_pin.sym} 2020 640 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN23a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k=3, selects p1} 40 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=sel3}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=kb3}
C {lab_pin.sym} 20 990 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MN23b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k=3, selects p1} 440 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 930 0 0 {name=l77 lab=sel3}
C {lab_pin.sym} 380 960 0 0 {name=l78 lab=k4}
C {lab_pin.sym} 420 990 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 960 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=MP24a l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k=4 gate, three-stack widened} 840 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 930 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 780 960 0 0 {name=l82 lab=k1}
C {lab_pin.sym} 820 990 0 0 {name=l83 lab=sel4_u}
C {lab_pin.sym} 820 960 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MP24b l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k=4 gate} 1240 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 930 0 0 {name=l85 lab=sel4_u}
C {lab_pin.sym} 1180 960 0 0 {name=l86 lab=kb4}
C {lab_pin.sym} 1220 990 0 0 {name=l87 lab=sel4}
C {lab_pin.sym} 1220 960 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=MP24c l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k=4 gate} 1640 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 930 0 0 {name=l89 lab=sel4_u}
C {lab_pin.sym} 1580 960 0 0 {name=l90 lab=k2}
C {lab_pin.sym} 1620 990 0 0 {name=l91 lab=sel4_v}
C {lab_pin.sym} 1620 960 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 960 0 0 {name=MP24d l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k=4 gate} 2040 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 930 0 0 {name=l93 lab=sel4_v}
C {lab_pin.sym} 1980 960 0 0 {name=l94 lab=k3}
C {lab_pin.sym} 2020 990 0 0 {name=l95 lab=sel4}
C {lab_pin.sym} 2020 960 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MN24a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k=4 gate} 40 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1250 0 0 {name=l97 lab=sel4}
C {lab_pin.sym} -20 1280 0 0 {name=l98 lab=k1}
C {lab_pin.sym} 20 1310 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=MN24b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k=4 gate} 440 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1250 0 0 {name=l101 lab=sel4}
C {lab_pin.sym} 380 1280 0 0 {name=l102 lab=kb4}
C {lab_pin.sym} 420 1310 0 0 {name=l103 lab=sel4_w}
C {lab_pin.sym} 420 1280 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1280 0 0 {name=MN24c l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k=4 gate} 840 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1250 0 0 {name=l105 lab=sel4_w}
C {lab_pin.sym} 780 1280 0 0 {name=l106 lab=k2}
C {lab_pin.sym} 820 1310 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 1280 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=MN24d l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k=4 gate} 1240 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1250 0 0 {name=l109 lab=sel4_w}
C {lab_pin.sym} 1180 1280 0 0 {name=l110 lab=k3}
C {lab_pin.sym} 1220 1310 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1280 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1280 0 0 {name=MP25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {select complement} 1640 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1250 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 1280 0 0 {name=l114 lab=sel1}
C {lab_pin.sym} 1620 1310 0 0 {name=l115 lab=selb1}
C {lab_pin.sym} 1620 1280 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1280 0 0 {name=MN25 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select complement} 2040 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1250 0 0 {name=l117 lab=selb1}
C {lab_pin.sym} 1980 1280 0 0 {name=l118 lab=sel1}
C {lab_pin.sym} 2020 1310 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1280 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {select complement} 40 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=sel2}
C {lab_pin.sym} 20 1630 0 0 {name=l123 lab=selb2}
C {lab_pin.sym} 20 1600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MN26 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select complement} 440 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l125 lab=selb2}
C {lab_pin.sym} 380 1600 0 0 {name=l126 lab=sel2}
C {lab_pin.sym} 420 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MP27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {select complement} 840 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l130 lab=sel3}
C {lab_pin.sym} 820 1630 0 0 {name=l131 lab=selb3}
C {lab_pin.sym} 820 1600 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MN27 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select complement} 1240 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 0 {name=l133 lab=selb3}
C {lab_pin.sym} 1180 1600 0 0 {name=l134 lab=sel3}
C {lab_pin.sym} 1220 1630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MP28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {select complement} 1640 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1570 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1580 1600 0 0 {name=l138 lab=sel4}
C {lab_pin.sym} 1620 1630 0 0 {name=l139 lab=selb4}
C {lab_pin.sym} 1620 1600 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MN28 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select complement} 2040 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1570 0 0 {name=l141 lab=selb4}
C {lab_pin.sym} 1980 1600 0 0 {name=l142 lab=sel4}
C {lab_pin.sym} 2020 1630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MN31 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mux gate, every branch alike} 40 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1890 0 0 {name=l145 lab=mux}
C {lab_pin.sym} -20 1920 0 0 {name=l146 lab=sel1}
C {lab_pin.sym} 20 1950 0 0 {name=l147 lab=p3}
C {lab_pin.sym} 20 1920 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1920 0 0 {name=MP31 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mux gate, every branch alike} 440 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1890 0 0 {name=l149 lab=p3}
C {lab_pin.sym} 380 1920 0 0 {name=l150 lab=selb1}
C {lab_pin.sym} 420 1950 0 0 {name=l151 lab=mux}
C {lab_pin.sym} 420 1920 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1920 0 0 {name=MN32 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mux gate, every branch alike} 840 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1890 0 0 {name=l153 lab=mux}
C {lab_pin.sym} 780 1920 0 0 {name=l154 lab=sel2}
C {lab_pin.sym} 820 1950 0 0 {name=l155 lab=p4}
C {lab_pin.sym} 820 1920 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1920 0 0 {name=MP32 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mux gate, every branch alike} 1240 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1890 0 0 {name=l157 lab=p4}
C {lab_pin.sym} 1180 1920 0 0 {name=l158 lab=selb2}
C {lab_pin.sym} 1220 1950 0 0 {name=l159 lab=mux}
C {lab_pin.sym} 1220 1920 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1920 0 0 {name=MN33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mux gate, every branch alike} 1640 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1890 0 0 {name=l161 lab=mux}
C {lab_pin.sym} 1580 1920 0 0 {name=l162 lab=sel3}
C {lab_pin.sym} 1620 1950 0 0 {name=l163 lab=p1}
C {lab_pin.sym} 1620 1920 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1920 0 0 {name=MP33 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mux gate, every branch alike} 2040 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1890 0 0 {name=l165 lab=p1}
C {lab_pin.sym} 1980 1920 0 0 {name=l166 lab=selb3}
C {lab_pin.sym} 2020 1950 0 0 {name=l167 lab=mux}
C {lab_pin.sym} 2020 1920 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MN34 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mux gate, every branch alike} 40 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2210 0 0 {name=l169 lab=mux}
C {lab_pin.sym} -20 2240 0 0 {name=l170 lab=sel4}
C {lab_pin.sym} 20 2270 0 0 {name=l171 lab=p2}
C {lab_pin.sym} 20 2240 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2240 0 0 {name=MP34 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mux gate, every branch alike} 440 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2210 0 0 {name=l173 lab=p2}
C {lab_pin.sym} 380 2240 0 0 {name=l174 lab=selb4}
C {lab_pin.sym} 420 2270 0 0 {name=l175 lab=mux}
C {lab_pin.sym} 420 2240 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2240 0 0 {name=MP35 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mux buffer} 840 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2210 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 780 2240 0 0 {name=l178 lab=mux}
C {lab_pin.sym} 820 2270 0 0 {name=l179 lab=rclkb}
C {lab_pin.sym} 820 2240 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2240 0 0 {name=MN35 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mux buffer} 1240 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2210 0 0 {name=l181 lab=rclkb}
C {lab_pin.sym} 1180 2240 0 0 {name=l182 lab=mux}
C {lab_pin.sym} 1220 2270 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1220 2240 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2240 0 0 {name=MP36 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the one-shot clock} 1640 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2210 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1580 2240 0 0 {name=l186 lab=rclkb}
C {lab_pin.sym} 1620 2270 0 0 {name=l187 lab=rclk}
C {lab_pin.sym} 1620 2240 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2240 0 0 {name=MN36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the one-shot clock} 2040 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2210 0 0 {name=l189 lab=rclk}
C {lab_pin.sym} 1980 2240 0 0 {name=l190 lab=rclkb}
C {lab_pin.sym} 2020 2270 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2020 2240 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=MN40 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica gate, always on} 40 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2530 0 0 {name=l193 lab=smux}
C {lab_pin.sym} -20 2560 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 20 2590 0 0 {name=l195 lab=stop_d}
C {lab_pin.sym} 20 2560 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2560 0 0 {name=MP40 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica gate, always on} 440 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2530 0 0 {name=l197 lab=stop_d}
C {lab_pin.sym} 380 2560 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 420 2590 0 0 {name=l199 lab=smux}
C {lab_pin.sym} 420 2560 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2560 0 0 {name=MN41 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy off gate, mux node load} 840 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2530 0 0 {name=l201 lab=smux}
C {lab_pin.sym} 780 2560 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 820 2590 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 820 2560 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2560 0 0 {name=MP41 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy off gate, mux node load} 1240 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2530 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1180 2560 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 1220 2590 0 0 {name=l207 lab=smux}
C {lab_pin.sym} 1220 2560 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2560 0 0 {name=MN42 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy off gate, mux node load} 1640 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2530 0 0 {name=l209 lab=smux}
C {lab_pin.sym} 1580 2560 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1620 2590 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1620 2560 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2560 0 0 {name=MP42 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy off gate, mux node load} 2040 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2530 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1980 2560 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 2020 2590 0 0 {name=l215 lab=smux}
C {lab_pin.sym} 2020 2560 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=MN43 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy off gate, mux node load} 40 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2850 0 0 {name=l217 lab=smux}
C {lab_pin.sym} -20 2880 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 20 2910 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 20 2880 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2880 0 0 {name=MP43 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy off gate, mux node load} 440 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2850 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 380 2880 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 420 2910 0 0 {name=l223 lab=smux}
C {lab_pin.sym} 420 2880 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2880 0 0 {name=MP45 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica buffer} 840 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2850 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 780 2880 0 0 {name=l226 lab=smux}
C {lab_pin.sym} 820 2910 0 0 {name=l227 lab=sclkb}
C {lab_pin.sym} 820 2880 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2880 0 0 {name=MN45 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica buffer} 1240 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2850 0 0 {name=l229 lab=sclkb}
C {lab_pin.sym} 1180 2880 0 0 {name=l230 lab=smux}
C {lab_pin.sym} 1220 2910 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1220 2880 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2880 0 0 {name=MP46 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the start one-shot} 1640 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2850 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1580 2880 0 0 {name=l234 lab=sclkb}
C {lab_pin.sym} 1620 2910 0 0 {name=l235 lab=sclk}
C {lab_pin.sym} 1620 2880 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2880 0 0 {name=MN46 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the start one-shot} 2040 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2850 0 0 {name=l237 lab=sclk}
C {lab_pin.sym} 1980 2880 0 0 {name=l238 lab=sclkb}
C {lab_pin.sym} 2020 2910 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2020 2880 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MP47 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {settled rises with the replica edge} 40 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3170 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l242 lab=sclkb}
C {lab_pin.sym} 20 3230 0 0 {name=l243 lab=settled}
C {lab_pin.sym} 20 3200 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=MN47 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {settled rises with the replica edge} 440 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3170 0 0 {name=l245 lab=settled}
C {lab_pin.sym} 380 3200 0 0 {name=l246 lab=sclkb}
C {lab_pin.sym} 420 3230 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 420 3200 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=MP49 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy, matches settled load on sclkb} 840 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3170 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 780 3200 0 0 {name=l250 lab=rclkb}
C {lab_pin.sym} 820 3230 0 0 {name=l251 lab=rload}
C {lab_pin.sym} 820 3200 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=MN49 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy, matches settled load on sclkb} 1240 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3170 0 0 {name=l253 lab=rload}
C {lab_pin.sym} 1180 3200 0 0 {name=l254 lab=rclkb}
C {lab_pin.sym} 1220 3230 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1220 3200 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3200 0 0 {name=MP61 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset polarity} 1640 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3170 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1580 3200 0 0 {name=l258 lab=clr}
C {lab_pin.sym} 1620 3230 0 0 {name=l259 lab=clrb}
C {lab_pin.sym} 1620 3200 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3200 0 0 {name=MN61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset polarity} 2040 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3170 0 0 {name=l261 lab=clrb}
C {lab_pin.sym} 1980 3200 0 0 {name=l262 lab=clr}
C {lab_pin.sym} 2020 3230 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2020 3200 0 0 {name=l264 lab=vss}
C {tspc_dff.sym} 0 3520 0 0 {name=X1}
T {one-shot on the selected phase} 40 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 3520 0 0 {name=l265 lab=settled}
C {lab_pin.sym} -80 3540 0 0 {name=l266 lab=rclk}
C {lab_pin.sym} -80 3560 0 0 {name=l267 lab=clrb}
C {lab_pin.sym} 80 3520 0 0 {name=l268 lab=fine_stop}
C {lab_pin.sym} 80 3540 0 0 {name=l269 lab=stopb}
C {lab_pin.sym} -80 3580 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} -80 3600 0 0 {name=l271 lab=vss}
C {tspc_dff.sym} 400 3520 0 0 {name=X2}
T {identical one-shot on the STOP replica} 440 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3520 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 320 3540 0 0 {name=l273 lab=sclk}
C {lab_pin.sym} 320 3560 0 0 {name=l274 lab=clrb}
C {lab_pin.sym} 480 3520 0 0 {name=l275 lab=fine_start}
C {lab_pin.sym} 480 3540 0 0 {name=l276 lab=startb}
C {lab_pin.sym} 320 3580 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 320 3600 0 0 {name=l278 lab=vss}
