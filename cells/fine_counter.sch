v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=f1}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=f2}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=f3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=f4}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=lead1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=lead2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=lead3}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=lead4}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=clr}
C {opin.sym} -400 -40 0 0 {name=p10 lab=laps0}
C {opin.sym} -400 0 0 0 {name=p11 lab=laps1}
C {opin.sym} -400 40 0 0 {name=p12 lab=laps2}
C {opin.sym} -400 80 0 0 {name=p13 lab=pat1}
C {opin.sym} -400 120 0 0 {name=p14 lab=pat2}
C {opin.sym} -400 160 0 0 {name=p15 lab=pat3}
C {opin.sym} -400 200 0 0 {name=p16 lab=halt}
C {opin.sym} -400 240 0 0 {name=p17 lab=ring_en}
C {opin.sym} -400 280 0 0 {name=p18 lab=strobe2}
C {iopin.sym} -400 320 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p20 lab=vss}
T {Written by cells/generate/capture.py from its device table; edit the table and run make schematics.} -400 -480 0 0 0.25 0.25 {}
T {Ports f1 to f3, ring_en and strobe2 are added to the port list of the teal-vernier architecture (Blocks) because the pattern registers are clocked per stage} -400 -570 0 0 0.25 0.25 {}
T {and the loop enable and the second capture strobe come from the fast-lap count.} -400 -540 0 0 0.25 0.25 {}
T {Stages 1 to 3 are clocked later than stage 4, so halt is settled before the next lap updates them.} -400 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPW11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, input} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=f1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=wa1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNW11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, input} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=wa1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=f1}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPW12 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, long channel} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=wa1}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=wb1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNW12 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, long channel} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=wb1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=wa1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPW13 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, long channel} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=wb1}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=wc1}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNW13 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, long channel} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=wc1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=wb1}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPW14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, output} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=wc1}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=fd1}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MNW14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, output} 440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=fd1}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=wc1}
C {lab_pin.sym} 420 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MP11 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {extra wait for the lead} 840 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 290 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=fd1}
C {lab_pin.sym} 820 350 0 0 {name=l35 lab=fe1}
C {lab_pin.sym} 820 320 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MN11 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {extra wait for the lead} 1240 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=fe1}
C {lab_pin.sym} 1180 320 0 0 {name=l38 lab=fd1}
C {lab_pin.sym} 1220 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 320 0 0 {name=MP21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {extra wait for the lead} 1640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 290 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 320 0 0 {name=l42 lab=fe1}
C {lab_pin.sym} 1620 350 0 0 {name=l43 lab=fdd1}
C {lab_pin.sym} 1620 320 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {extra wait for the lead} 2040 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 290 0 0 {name=l45 lab=fdd1}
C {lab_pin.sym} 1980 320 0 0 {name=l46 lab=fe1}
C {lab_pin.sym} 2020 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPW21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, input} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=f2}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=wa2}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MNW21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, input} 440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 610 0 0 {name=l53 lab=wa2}
C {lab_pin.sym} 380 640 0 0 {name=l54 lab=f2}
C {lab_pin.sym} 420 670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 640 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MPW22 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, long channel} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 610 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 640 0 0 {name=l58 lab=wa2}
C {lab_pin.sym} 820 670 0 0 {name=l59 lab=wb2}
C {lab_pin.sym} 820 640 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MNW22 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, long channel} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 610 0 0 {name=l61 lab=wb2}
C {lab_pin.sym} 1180 640 0 0 {name=l62 lab=wa2}
C {lab_pin.sym} 1220 670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 640 0 0 {name=MPW23 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, long channel} 1640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 610 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 640 0 0 {name=l66 lab=wb2}
C {lab_pin.sym} 1620 670 0 0 {name=l67 lab=wc2}
C {lab_pin.sym} 1620 640 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=MNW23 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, long channel} 2040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 610 0 0 {name=l69 lab=wc2}
C {lab_pin.sym} 1980 640 0 0 {name=l70 lab=wb2}
C {lab_pin.sym} 2020 670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 640 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPW24 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, output} 40 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=wc2}
C {lab_pin.sym} 20 990 0 0 {name=l75 lab=fd2}
C {lab_pin.sym} 20 960 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MNW24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, output} 440 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 930 0 0 {name=l77 lab=fd2}
C {lab_pin.sym} 380 960 0 0 {name=l78 lab=wc2}
C {lab_pin.sym} 420 990 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 960 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=MP12 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {extra wait for the lead} 840 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 930 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 780 960 0 0 {name=l82 lab=fd2}
C {lab_pin.sym} 820 990 0 0 {name=l83 lab=fe2}
C {lab_pin.sym} 820 960 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MN12 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {extra wait for the lead} 1240 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 930 0 0 {name=l85 lab=fe2}
C {lab_pin.sym} 1180 960 0 0 {name=l86 lab=fd2}
C {lab_pin.sym} 1220 990 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=MP22 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {extra wait for the lead} 1640 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 930 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 960 0 0 {name=l90 lab=fe2}
C {lab_pin.sym} 1620 990 0 0 {name=l91 lab=fdd2}
C {lab_pin.sym} 1620 960 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {extra wait for the lead} 2040 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 930 0 0 {name=l93 lab=fdd2}
C {lab_pin.sym} 1980 960 0 0 {name=l94 lab=fe2}
C {lab_pin.sym} 2020 990 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 960 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MPW31 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, input} 40 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1250 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l98 lab=f3}
C {lab_pin.sym} 20 1310 0 0 {name=l99 lab=wa3}
C {lab_pin.sym} 20 1280 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=MNW31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, input} 440 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1250 0 0 {name=l101 lab=wa3}
C {lab_pin.sym} 380 1280 0 0 {name=l102 lab=f3}
C {lab_pin.sym} 420 1310 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1280 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1280 0 0 {name=MPW32 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, long channel} 840 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1250 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 780 1280 0 0 {name=l106 lab=wa3}
C {lab_pin.sym} 820 1310 0 0 {name=l107 lab=wb3}
C {lab_pin.sym} 820 1280 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=MNW32 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, long channel} 1240 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1250 0 0 {name=l109 lab=wb3}
C {lab_pin.sym} 1180 1280 0 0 {name=l110 lab=wa3}
C {lab_pin.sym} 1220 1310 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1280 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1280 0 0 {name=MPW33 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, long channel} 1640 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1250 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 1280 0 0 {name=l114 lab=wb3}
C {lab_pin.sym} 1620 1310 0 0 {name=l115 lab=wc3}
C {lab_pin.sym} 1620 1280 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1280 0 0 {name=MNW33 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, long channel} 2040 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1250 0 0 {name=l117 lab=wc3}
C {lab_pin.sym} 1980 1280 0 0 {name=l118 lab=wb3}
C {lab_pin.sym} 2020 1310 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1280 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPW34 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, output} 40 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=wc3}
C {lab_pin.sym} 20 1630 0 0 {name=l123 lab=fd3}
C {lab_pin.sym} 20 1600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MNW34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, output} 440 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l125 lab=fd3}
C {lab_pin.sym} 380 1600 0 0 {name=l126 lab=wc3}
C {lab_pin.sym} 420 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MP13 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {extra wait for the lead} 840 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l130 lab=fd3}
C {lab_pin.sym} 820 1630 0 0 {name=l131 lab=fe3}
C {lab_pin.sym} 820 1600 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MN13 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {extra wait for the lead} 1240 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 0 {name=l133 lab=fe3}
C {lab_pin.sym} 1180 1600 0 0 {name=l134 lab=fd3}
C {lab_pin.sym} 1220 1630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MP23 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {extra wait for the lead} 1640 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1570 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1580 1600 0 0 {name=l138 lab=fe3}
C {lab_pin.sym} 1620 1630 0 0 {name=l139 lab=fdd3}
C {lab_pin.sym} 1620 1600 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {extra wait for the lead} 2040 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1570 0 0 {name=l141 lab=fdd3}
C {lab_pin.sym} 1980 1600 0 0 {name=l142 lab=fe3}
C {lab_pin.sym} 2020 1630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPW41 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, input} 40 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1890 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l146 lab=f4}
C {lab_pin.sym} 20 1950 0 0 {name=l147 lab=wa4}
C {lab_pin.sym} 20 1920 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1920 0 0 {name=MNW41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, input} 440 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1890 0 0 {name=l149 lab=wa4}
C {lab_pin.sym} 380 1920 0 0 {name=l150 lab=f4}
C {lab_pin.sym} 420 1950 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 1920 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1920 0 0 {name=MPW42 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, long channel} 840 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1890 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 780 1920 0 0 {name=l154 lab=wa4}
C {lab_pin.sym} 820 1950 0 0 {name=l155 lab=wb4}
C {lab_pin.sym} 820 1920 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1920 0 0 {name=MNW42 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, long channel} 1240 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1890 0 0 {name=l157 lab=wb4}
C {lab_pin.sym} 1180 1920 0 0 {name=l158 lab=wa4}
C {lab_pin.sym} 1220 1950 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1220 1920 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1920 0 0 {name=MPW43 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, long channel} 1640 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1890 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1580 1920 0 0 {name=l162 lab=wb4}
C {lab_pin.sym} 1620 1950 0 0 {name=l163 lab=wc4}
C {lab_pin.sym} 1620 1920 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1920 0 0 {name=MNW43 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, long channel} 2040 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1890 0 0 {name=l165 lab=wc4}
C {lab_pin.sym} 1980 1920 0 0 {name=l166 lab=wb4}
C {lab_pin.sym} 2020 1950 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2020 1920 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MPW44 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lead wait, output} 40 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2210 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l170 lab=wc4}
C {lab_pin.sym} 20 2270 0 0 {name=l171 lab=fd4}
C {lab_pin.sym} 20 2240 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2240 0 0 {name=MNW44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lead wait, output} 440 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2210 0 0 {name=l173 lab=fd4}
C {lab_pin.sym} 380 2240 0 0 {name=l174 lab=wc4}
C {lab_pin.sym} 420 2270 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 420 2240 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2240 0 0 {name=MP14 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {extra wait for the lead} 840 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2210 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 780 2240 0 0 {name=l178 lab=fd4}
C {lab_pin.sym} 820 2270 0 0 {name=l179 lab=fe4}
C {lab_pin.sym} 820 2240 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2240 0 0 {name=MN14 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {extra wait for the lead} 1240 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2210 0 0 {name=l181 lab=fe4}
C {lab_pin.sym} 1180 2240 0 0 {name=l182 lab=fd4}
C {lab_pin.sym} 1220 2270 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1220 2240 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2240 0 0 {name=MP24 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {extra wait for the lead} 1640 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2210 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1580 2240 0 0 {name=l186 lab=fe4}
C {lab_pin.sym} 1620 2270 0 0 {name=l187 lab=fdd4}
C {lab_pin.sym} 1620 2240 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2240 0 0 {name=MN24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {extra wait for the lead} 2040 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2210 0 0 {name=l189 lab=fdd4}
C {lab_pin.sym} 1980 2240 0 0 {name=l190 lab=fe4}
C {lab_pin.sym} 2020 2270 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2020 2240 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2560 0 0 {name=MP71 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {later than stage 4, room for halt} 40 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2530 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 2560 0 0 {name=l194 lab=fdd1}
C {lab_pin.sym} 20 2590 0 0 {name=l195 lab=fg1}
C {lab_pin.sym} 20 2560 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2560 0 0 {name=MN71 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {later than stage 4, room for halt} 440 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2530 0 0 {name=l197 lab=fg1}
C {lab_pin.sym} 380 2560 0 0 {name=l198 lab=fdd1}
C {lab_pin.sym} 420 2590 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 420 2560 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2560 0 0 {name=MP81 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {later than stage 4, room for halt} 840 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2530 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 780 2560 0 0 {name=l202 lab=fg1}
C {lab_pin.sym} 820 2590 0 0 {name=l203 lab=fddd1}
C {lab_pin.sym} 820 2560 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2560 0 0 {name=MN81 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {later than stage 4, room for halt} 1240 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2530 0 0 {name=l205 lab=fddd1}
C {lab_pin.sym} 1180 2560 0 0 {name=l206 lab=fg1}
C {lab_pin.sym} 1220 2590 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1220 2560 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2560 0 0 {name=MP72 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {later than stage 4, room for halt} 1640 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2530 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1580 2560 0 0 {name=l210 lab=fdd2}
C {lab_pin.sym} 1620 2590 0 0 {name=l211 lab=fg2}
C {lab_pin.sym} 1620 2560 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2560 0 0 {name=MN72 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {later than stage 4, room for halt} 2040 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2530 0 0 {name=l213 lab=fg2}
C {lab_pin.sym} 1980 2560 0 0 {name=l214 lab=fdd2}
C {lab_pin.sym} 2020 2590 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2020 2560 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MP82 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {later than stage 4, room for halt} 40 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2850 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} -20 2880 0 0 {name=l218 lab=fg2}
C {lab_pin.sym} 20 2910 0 0 {name=l219 lab=fddd2}
C {lab_pin.sym} 20 2880 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2880 0 0 {name=MN82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {later than stage 4, room for halt} 440 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2850 0 0 {name=l221 lab=fddd2}
C {lab_pin.sym} 380 2880 0 0 {name=l222 lab=fg2}
C {lab_pin.sym} 420 2910 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 420 2880 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2880 0 0 {name=MP73 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {later than stage 4, room for halt} 840 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2850 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 780 2880 0 0 {name=l226 lab=fdd3}
C {lab_pin.sym} 820 2910 0 0 {name=l227 lab=fg3}
C {lab_pin.sym} 820 2880 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2880 0 0 {name=MN73 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {later than stage 4, room for halt} 1240 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2850 0 0 {name=l229 lab=fg3}
C {lab_pin.sym} 1180 2880 0 0 {name=l230 lab=fdd3}
C {lab_pin.sym} 1220 2910 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1220 2880 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2880 0 0 {name=MP83 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {later than stage 4, room for halt} 1640 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2850 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1580 2880 0 0 {name=l234 lab=fg3}
C {lab_pin.sym} 1620 2910 0 0 {name=l235 lab=fddd3}
C {lab_pin.sym} 1620 2880 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2880 0 0 {name=MN83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {later than stage 4, room for halt} 2040 2820 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2850 0 0 {name=l237 lab=fddd3}
C {lab_pin.sym} 1980 2880 0 0 {name=l238 lab=fg3}
C {lab_pin.sym} 2020 2910 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2020 2880 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MP30 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset polarity} 40 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3170 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l242 lab=clr}
C {lab_pin.sym} 20 3230 0 0 {name=l243 lab=clrb}
C {lab_pin.sym} 20 3200 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=MN30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset polarity} 440 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3170 0 0 {name=l245 lab=clrb}
C {lab_pin.sym} 380 3200 0 0 {name=l246 lab=clr}
C {lab_pin.sym} 420 3230 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 420 3200 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=MP31a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sticky halt} 840 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3170 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 780 3200 0 0 {name=l250 lab=lead4}
C {lab_pin.sym} 820 3230 0 0 {name=l251 lab=halt_d}
C {lab_pin.sym} 820 3200 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=MP31b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sticky halt} 1240 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3170 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 1180 3200 0 0 {name=l254 lab=haltb}
C {lab_pin.sym} 1220 3230 0 0 {name=l255 lab=halt_d}
C {lab_pin.sym} 1220 3200 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3200 0 0 {name=MN31a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sticky halt} 1640 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3170 0 0 {name=l257 lab=halt_d}
C {lab_pin.sym} 1580 3200 0 0 {name=l258 lab=lead4}
C {lab_pin.sym} 1620 3230 0 0 {name=l259 lab=n31_s1}
C {lab_pin.sym} 1620 3200 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3200 0 0 {name=MN31b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sticky halt} 2040 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3170 0 0 {name=l261 lab=n31_s1}
C {lab_pin.sym} 1980 3200 0 0 {name=l262 lab=haltb}
C {lab_pin.sym} 2020 3230 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2020 3200 0 0 {name=l264 lab=vss}
C {tspc_dff.sym} 0 3520 0 0 {name=XH}
T {halt, set at first stage-4 no-lead} 40 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 3520 0 0 {name=l265 lab=halt_d}
C {lab_pin.sym} -80 3540 0 0 {name=l266 lab=fdd4}
C {lab_pin.sym} -80 3560 0 0 {name=l267 lab=clrb}
C {lab_pin.sym} 80 3520 0 0 {name=l268 lab=halt}
C {lab_pin.sym} 80 3540 0 0 {name=l269 lab=haltb}
C {lab_pin.sym} -80 3580 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} -80 3600 0 0 {name=l271 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3520 0 0 {name=MP32a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lap clock gate} 440 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3490 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 380 3520 0 0 {name=l273 lab=fdd4}
C {lab_pin.sym} 420 3550 0 0 {name=l274 lab=lclkb}
C {lab_pin.sym} 420 3520 0 0 {name=l275 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3520 0 0 {name=MP32b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lap clock gate} 840 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3490 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 780 3520 0 0 {name=l277 lab=lead4}
C {lab_pin.sym} 820 3550 0 0 {name=l278 lab=lclkb}
C {lab_pin.sym} 820 3520 0 0 {name=l279 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3520 0 0 {name=MP32c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lap clock gate} 1240 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3490 0 0 {name=l280 lab=vdd}
C {lab_pin.sym} 1180 3520 0 0 {name=l281 lab=haltb}
C {lab_pin.sym} 1220 3550 0 0 {name=l282 lab=lclkb}
C {lab_pin.sym} 1220 3520 0 0 {name=l283 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3520 0 0 {name=MN32a l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lap clock gate, stacked NMOS widened} 1640 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3490 0 0 {name=l284 lab=lclkb}
C {lab_pin.sym} 1580 3520 0 0 {name=l285 lab=fdd4}
C {lab_pin.sym} 1620 3550 0 0 {name=l286 lab=n32_s1}
C {lab_pin.sym} 1620 3520 0 0 {name=l287 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3520 0 0 {name=MN32b l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lap clock gate, stacked NMOS widened} 2040 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3490 0 0 {name=l288 lab=n32_s1}
C {lab_pin.sym} 1980 3520 0 0 {name=l289 lab=lead4}
C {lab_pin.sym} 2020 3550 0 0 {name=l290 lab=n32_s2}
C {lab_pin.sym} 2020 3520 0 0 {name=l291 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3840 0 0 {name=MN32c l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lap clock gate, stacked NMOS widened} 40 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3810 0 0 {name=l292 lab=n32_s2}
C {lab_pin.sym} -20 3840 0 0 {name=l293 lab=haltb}
C {lab_pin.sym} 20 3870 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 20 3840 0 0 {name=l295 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3840 0 0 {name=MP33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lap clock} 440 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3810 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 380 3840 0 0 {name=l297 lab=lclkb}
C {lab_pin.sym} 420 3870 0 0 {name=l298 lab=lclk}
C {lab_pin.sym} 420 3840 0 0 {name=l299 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3840 0 0 {name=MN33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lap clock} 840 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3810 0 0 {name=l300 lab=lclk}
C {lab_pin.sym} 780 3840 0 0 {name=l301 lab=lclkb}
C {lab_pin.sym} 820 3870 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 820 3840 0 0 {name=l303 lab=vss}
C {tspc_dff.sym} 1200 3840 0 0 {name=XL0}
T {lead lap count, bit 0} 1240 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 3840 0 0 {name=l304 lab=lb0}
C {lab_pin.sym} 1120 3860 0 0 {name=l305 lab=lclk}
C {lab_pin.sym} 1120 3880 0 0 {name=l306 lab=clrb}
C {lab_pin.sym} 1280 3840 0 0 {name=l307 lab=laps0}
C {lab_pin.sym} 1280 3860 0 0 {name=l308 lab=lb0}
C {lab_pin.sym} 1120 3900 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 1120 3920 0 0 {name=l310 lab=vss}
C {tspc_dff.sym} 1600 3840 0 0 {name=XL1}
T {bit 1, ripple} 1640 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3840 0 0 {name=l311 lab=lb1}
C {lab_pin.sym} 1520 3860 0 0 {name=l312 lab=lb0}
C {lab_pin.sym} 1520 3880 0 0 {name=l313 lab=clrb}
C {lab_pin.sym} 1680 3840 0 0 {name=l314 lab=laps1}
C {lab_pin.sym} 1680 3860 0 0 {name=l315 lab=lb1}
C {lab_pin.sym} 1520 3900 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 1520 3920 0 0 {name=l317 lab=vss}
C {tspc_dff.sym} 2000 3840 0 0 {name=XL2}
T {bit 2, ripple} 2040 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 3840 0 0 {name=l318 lab=lb2}
C {lab_pin.sym} 1920 3860 0 0 {name=l319 lab=lb1}
C {lab_pin.sym} 1920 3880 0 0 {name=l320 lab=clrb}
C {lab_pin.sym} 2080 3840 0 0 {name=l321 lab=laps2}
C {lab_pin.sym} 2080 3860 0 0 {name=l322 lab=lb2}
C {lab_pin.sym} 1920 3900 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 1920 3920 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4160 0 0 {name=MP41a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pattern clock gate} 40 4100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4130 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} -20 4160 0 0 {name=l326 lab=fddd1}
C {lab_pin.sym} 20 4190 0 0 {name=l327 lab=pclkb1}
C {lab_pin.sym} 20 4160 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4160 0 0 {name=MP41b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pattern clock gate} 440 4100 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4130 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 380 4160 0 0 {name=l330 lab=haltb}
C {lab_pin.sym} 420 4190 0 0 {name=l331 lab=pclkb1}
C {lab_pin.sym} 420 4160 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4160 0 0 {name=MN41a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pattern clock gate} 840 4100 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4130 0 0 {name=l333 lab=pclkb1}
C {lab_pin.sym} 780 4160 0 0 {name=l334 lab=fddd1}
C {lab_pin.sym} 820 4190 0 0 {name=l335 lab=n41_s1}
C {lab_pin.sym} 820 4160 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4160 0 0 {name=MN41b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pattern clock gate} 1240 4100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4130 0 0 {name=l337 lab=n41_s1}
C {lab_pin.sym} 1180 4160 0 0 {name=l338 lab=haltb}
C {lab_pin.sym} 1220 4190 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 1220 4160 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4160 0 0 {name=MP51 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pattern clock} 1640 4100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 4130 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 1580 4160 0 0 {name=l342 lab=pclkb1}
C {lab_pin.sym} 1620 4190 0 0 {name=l343 lab=pclk1}
C {lab_pin.sym} 1620 4160 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4160 0 0 {name=MN51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pattern clock} 2040 4100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 4130 0 0 {name=l345 lab=pclk1}
C {lab_pin.sym} 1980 4160 0 0 {name=l346 lab=pclkb1}
C {lab_pin.sym} 2020 4190 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 2020 4160 0 0 {name=l348 lab=vss}
C {tspc_dff.sym} 0 4480 0 0 {name=XP1}
T {stage 1 lead, frozen by halt} 40 4420 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 4480 0 0 {name=l349 lab=lead1}
C {lab_pin.sym} -80 4500 0 0 {name=l350 lab=pclk1}
C {lab_pin.sym} -80 4520 0 0 {name=l351 lab=clrb}
C {lab_pin.sym} 80 4480 0 0 {name=l352 lab=pat1}
C {lab_pin.sym} 80 4500 0 0 {name=l353 lab=patb1}
C {lab_pin.sym} -80 4540 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} -80 4560 0 0 {name=l355 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4480 0 0 {name=MP42a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pattern clock gate} 440 4420 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4450 0 0 {name=l356 lab=vdd}
C {lab_pin.sym} 380 4480 0 0 {name=l357 lab=fddd2}
C {lab_pin.sym} 420 4510 0 0 {name=l358 lab=pclkb2}
C {lab_pin.sym} 420 4480 0 0 {name=l359 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4480 0 0 {name=MP42b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pattern clock gate} 840 4420 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4450 0 0 {name=l360 lab=vdd}
C {lab_pin.sym} 780 4480 0 0 {name=l361 lab=haltb}
C {lab_pin.sym} 820 4510 0 0 {name=l362 lab=pclkb2}
C {lab_pin.sym} 820 4480 0 0 {name=l363 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4480 0 0 {name=MN42a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pattern clock gate} 1240 4420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4450 0 0 {name=l364 lab=pclkb2}
C {lab_pin.sym} 1180 4480 0 0 {name=l365 lab=fddd2}
C {lab_pin.sym} 1220 4510 0 0 {name=l366 lab=n42_s1}
C {lab_pin.sym} 1220 4480 0 0 {name=l367 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4480 0 0 {name=MN42b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pattern clock gate} 1640 4420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 4450 0 0 {name=l368 lab=n42_s1}
C {lab_pin.sym} 1580 4480 0 0 {name=l369 lab=haltb}
C {lab_pin.sym} 1620 4510 0 0 {name=l370 lab=vss}
C {lab_pin.sym} 1620 4480 0 0 {name=l371 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4480 0 0 {name=MP52 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pattern clock} 2040 4420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 4450 0 0 {name=l372 lab=vdd}
C {lab_pin.sym} 1980 4480 0 0 {name=l373 lab=pclkb2}
C {lab_pin.sym} 2020 4510 0 0 {name=l374 lab=pclk2}
C {lab_pin.sym} 2020 4480 0 0 {name=l375 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MN52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pattern clock} 40 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4770 0 0 {name=l376 lab=pclk2}
C {lab_pin.sym} -20 4800 0 0 {name=l377 lab=pclkb2}
C {lab_pin.sym} 20 4830 0 0 {name=l378 lab=vss}
C {lab_pin.sym} 20 4800 0 0 {name=l379 lab=vss}
C {tspc_dff.sym} 400 4800 0 0 {name=XP2}
T {stage 2 lead, frozen by halt} 440 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 4800 0 0 {name=l380 lab=lead2}
C {lab_pin.sym} 320 4820 0 0 {name=l381 lab=pclk2}
C {lab_pin.sym} 320 4840 0 0 {name=l382 lab=clrb}
C {lab_pin.sym} 480 4800 0 0 {name=l383 lab=pat2}
C {lab_pin.sym} 480 4820 0 0 {name=l384 lab=patb2}
C {lab_pin.sym} 320 4860 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 320 4880 0 0 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4800 0 0 {name=MP43a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pattern clock gate} 840 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4770 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 780 4800 0 0 {name=l388 lab=fddd3}
C {lab_pin.sym} 820 4830 0 0 {name=l389 lab=pclkb3}
C {lab_pin.sym} 820 4800 0 0 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4800 0 0 {name=MP43b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pattern clock gate} 1240 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4770 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 1180 4800 0 0 {name=l392 lab=haltb}
C {lab_pin.sym} 1220 4830 0 0 {name=l393 lab=pclkb3}
C {lab_pin.sym} 1220 4800 0 0 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4800 0 0 {name=MN43a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pattern clock gate} 1640 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 4770 0 0 {name=l395 lab=pclkb3}
C {lab_pin.sym} 1580 4800 0 0 {name=l396 lab=fddd3}
C {lab_pin.sym} 1620 4830 0 0 {name=l397 lab=n43_s1}
C {lab_pin.sym} 1620 4800 0 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4800 0 0 {name=MN43b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pattern clock gate} 2040 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 4770 0 0 {name=l399 lab=n43_s1}
C {lab_pin.sym} 1980 4800 0 0 {name=l400 lab=haltb}
C {lab_pin.sym} 2020 4830 0 0 {name=l401 lab=vss}
C {lab_pin.sym} 2020 4800 0 0 {name=l402 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5120 0 0 {name=MP53 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pattern clock} 40 5060 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 5090 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} -20 5120 0 0 {name=l404 lab=pclkb3}
C {lab_pin.sym} 20 5150 0 0 {name=l405 lab=pclk3}
C {lab_pin.sym} 20 5120 0 0 {name=l406 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5120 0 0 {name=MN53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pattern clock} 440 5060 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 5090 0 0 {name=l407 lab=pclk3}
C {lab_pin.sym} 380 5120 0 0 {name=l408 lab=pclkb3}
C {lab_pin.sym} 420 5150 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 420 5120 0 0 {name=l410 lab=vss}
C {tspc_dff.sym} 800 5120 0 0 {name=XP3}
T {stage 3 lead, frozen by halt} 840 5060 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 5120 0 0 {name=l411 lab=lead3}
C {lab_pin.sym} 720 5140 0 0 {name=l412 lab=pclk3}
C {lab_pin.sym} 720 5160 0 0 {name=l413 lab=clrb}
C {lab_pin.sym} 880 5120 0 0 {name=l414 lab=pat3}
C {lab_pin.sym} 880 5140 0 0 {name=l415 lab=patb3}
C {lab_pin.sym} 720 5180 0 0 {name=l416 lab=vdd}
C {lab_pin.sym} 720 5200 0 0 {name=l417 lab=vss}
C {tspc_dff.sym} 1200 5120 0 0 {name=XF0}
T {fast-lap count, bit 0} 1240 5060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 5120 0 0 {name=l418 lab=fb0}
C {lab_pin.sym} 1120 5140 0 0 {name=l419 lab=f4}
C {lab_pin.sym} 1120 5160 0 0 {name=l420 lab=clrb}
C {lab_pin.sym} 1280 5120 0 0 {name=l421 lab=fl0}
C {lab_pin.sym} 1280 5140 0 0 {name=l422 lab=fb0}
C {lab_pin.sym} 1120 5180 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 1120 5200 0 0 {name=l424 lab=vss}
C {tspc_dff.sym} 1600 5120 0 0 {name=XF1}
T {bit 1 is strobe2} 1640 5060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 5120 0 0 {name=l425 lab=fb1}
C {lab_pin.sym} 1520 5140 0 0 {name=l426 lab=fb0}
C {lab_pin.sym} 1520 5160 0 0 {name=l427 lab=clrb}
C {lab_pin.sym} 1680 5120 0 0 {name=l428 lab=strobe2}
C {lab_pin.sym} 1680 5140 0 0 {name=l429 lab=fb1}
C {lab_pin.sym} 1520 5180 0 0 {name=l430 lab=vdd}
C {lab_pin.sym} 1520 5200 0 0 {name=l431 lab=vss}
C {tspc_dff.sym} 2000 5120 0 0 {name=XF2}
T {bit 2} 2040 5060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 5120 0 0 {name=l432 lab=fb2}
C {lab_pin.sym} 1920 5140 0 0 {name=l433 lab=fb1}
C {lab_pin.sym} 1920 5160 0 0 {name=l434 lab=clrb}
C {lab_pin.sym} 2080 5120 0 0 {name=l435 lab=fl2}
C {lab_pin.sym} 2080 5140 0 0 {name=l436 lab=fb2}
C {lab_pin.sym} 1920 5180 0 0 {name=l437 lab=vdd}
C {lab_pin.sym} 1920 5200 0 0 {name=l438 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5440 0 0 {name=MP61a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low at five fast laps} 40 5380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 5410 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} -20 5440 0 0 {name=l440 lab=fl2}
C {lab_pin.sym} 20 5470 0 0 {name=l441 lab=ring_en}
C {lab_pin.sym} 20 5440 0 0 {name=l442 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5440 0 0 {name=MP61b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low at five fast laps} 440 5380 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 5410 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 380 5440 0 0 {name=l444 lab=fl0}
C {lab_pin.sym} 420 5470 0 0 {name=l445 lab=ring_en}
C {lab_pin.sym} 420 5440 0 0 {name=l446 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5440 0 0 {name=MN61a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low at five fast laps} 840 5380 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 5410 0 0 {name=l447 lab=ring_en}
C {lab_pin.sym} 780 5440 0 0 {name=l448 lab=fl2}
C {lab_pin.sym} 820 5470 0 0 {name=l449 lab=n61_s1}
C {lab_pin.sym} 820 5440 0 0 {name=l450 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5440 0 0 {name=MN61b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low at five fast laps} 1240 5380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 5410 0 0 {name=l451 lab=n61_s1}
C {lab_pin.sym} 1180 5440 0 0 {name=l452 lab=fl0}
C {lab_pin.sym} 1220 5470 0 0 {name=l453 lab=vss}
C {lab_pin.sym} 1220 5440 0 0 {name=l454 lab=vss}
