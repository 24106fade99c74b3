v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/generate/dll.py from its device table; edit the table and run make schematics.} -400 -480 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {opin.sym} -400 -280 0 0 {name=p4 lab=up}
C {opin.sym} -400 -240 0 0 {name=p5 lab=upb}
C {opin.sym} -400 -200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -160 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=pcu}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {precharge while the input is low} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=au}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=armb}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=pcu}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {precharge blocked while held} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=au}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {reset discharges the edge node} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNu2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=au}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=armb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {keeps the half disarmed} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPu3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=bu}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=au}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {clears the state on reset} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNu3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=bu}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=eu}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {evaluates on the rising edge} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNu4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=eu}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=au}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {evaluates on the rising edge} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPu5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=qu}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=bu}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
T {state} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNu5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=qu}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=bu}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {state} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPu6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=su}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=qu}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {true-side driver} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNu6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=su}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=qu}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
T {true-side driver} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPu7 l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=up}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=su}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vdd}
T {skewed high, NMOS pair makes first} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNu7 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=up}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=su}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {skewed high, NMOS pair makes first} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNu8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=tu}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=qu}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
T {matches one inverter delay} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPu8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l57 lab=tu}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=qu}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vdd}
T {matches one inverter delay} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPu9 l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l61 lab=upb}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=tu}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vdd}
T {skewed high, NMOS pair makes first} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNu9 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=upb}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=tu}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=vss}
T {skewed high, NMOS pair makes first} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l69 lab=pcd}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 2020 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=vdd}
T {precharge while the input is low} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=ad}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 20 870 0 0 {name=l75 lab=pcd}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vdd}
T {precharge blocked while held} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=ad}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=vss}
T {reset discharges the edge node} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNd2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=ad}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 820 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=vss}
T {keeps the half disarmed} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPd3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l85 lab=bd}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=ad}
C {lab_pin.sym} 1220 870 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=vdd}
T {clears the state on reset} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MNd3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=bd}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=fb}
C {lab_pin.sym} 1620 930 0 0 {name=l91 lab=ed}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=vss}
T {evaluates on the rising edge} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNd4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=ed}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=ad}
C {lab_pin.sym} 2020 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=vss}
T {evaluates on the rising edge} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPd5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=qd}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=bd}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
T {state} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNd5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l101 lab=qd}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=bd}
C {lab_pin.sym} 420 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l104 lab=vss}
T {state} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPd6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l105 lab=sd}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=qd}
C {lab_pin.sym} 820 1170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l108 lab=vdd}
T {true-side driver} 860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNd6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=sd}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=qd}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vss}
T {true-side driver} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPd7 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l113 lab=dn}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=sd}
C {lab_pin.sym} 1620 1170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l116 lab=vdd}
T {skewed low, PMOS pair makes first} 1660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNd7 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l117 lab=dn}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=sd}
C {lab_pin.sym} 2020 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l120 lab=vss}
T {skewed low, PMOS pair makes first} 2060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNd8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=td}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l123 lab=qd}
C {lab_pin.sym} 20 1500 0 0 {name=l124 lab=vss}
T {matches one inverter delay} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPd8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l125 lab=td}
C {lab_pin.sym} 380 1500 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 420 1470 0 0 {name=l127 lab=qd}
C {lab_pin.sym} 420 1500 0 0 {name=l128 lab=vdd}
T {matches one inverter delay} 460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPd9 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l129 lab=dnb}
C {lab_pin.sym} 780 1500 0 0 {name=l130 lab=td}
C {lab_pin.sym} 820 1470 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l132 lab=vdd}
T {skewed low, PMOS pair makes first} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MNd9 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l133 lab=dnb}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=td}
C {lab_pin.sym} 1220 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l136 lab=vss}
T {skewed low, PMOS pair makes first} 1260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MPR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l137 lab=r1}
C {lab_pin.sym} 1580 1500 0 0 {name=l138 lab=bu}
C {lab_pin.sym} 1620 1470 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1620 1500 0 0 {name=l140 lab=vdd}
T {reset when both halves are set} 1660 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MPR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l141 lab=rst}
C {lab_pin.sym} 1980 1500 0 0 {name=l142 lab=bd}
C {lab_pin.sym} 2020 1470 0 0 {name=l143 lab=r1}
C {lab_pin.sym} 2020 1500 0 0 {name=l144 lab=vdd}
T {reset when both halves are set} 2060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=rst}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=bu}
C {lab_pin.sym} 20 1830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l148 lab=vss}
T {reset when both halves are set} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l149 lab=rst}
C {lab_pin.sym} 380 1800 0 0 {name=l150 lab=bd}
C {lab_pin.sym} 420 1830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l152 lab=vss}
T {reset when both halves are set} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l153 lab=enb}
C {lab_pin.sym} 780 1800 0 0 {name=l154 lab=en}
C {lab_pin.sym} 820 1830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l156 lab=vss}
T {enable inverter} 860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l157 lab=enb}
C {lab_pin.sym} 1180 1800 0 0 {name=l158 lab=en}
C {lab_pin.sym} 1220 1770 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1220 1800 0 0 {name=l160 lab=vdd}
T {enable inverter} 1260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPL1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 0 {name=l161 lab=l1}
C {lab_pin.sym} 1580 1800 0 0 {name=l162 lab=enb}
C {lab_pin.sym} 1620 1770 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1620 1800 0 0 {name=l164 lab=vdd}
T {arm latch, cleared while disabled} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MPL2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 0 {name=l165 lab=arm}
C {lab_pin.sym} 1980 1800 0 0 {name=l166 lab=armb}
C {lab_pin.sym} 2020 1770 0 0 {name=l167 lab=l1}
C {lab_pin.sym} 2020 1800 0 0 {name=l168 lab=vdd}
T {arm latch} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MNL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l169 lab=arm}
C {lab_pin.sym} -20 2100 0 0 {name=l170 lab=enb}
C {lab_pin.sym} 20 2130 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l172 lab=vss}
T {arm latch} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MNL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l173 lab=arm}
C {lab_pin.sym} 380 2100 0 0 {name=l174 lab=armb}
C {lab_pin.sym} 420 2130 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 420 2100 0 0 {name=l176 lab=vss}
T {arm latch} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MPL3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2130 0 0 {name=l177 lab=l2}
C {lab_pin.sym} 780 2100 0 0 {name=l178 lab=qd}
C {lab_pin.sym} 820 2070 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 820 2100 0 0 {name=l180 lab=vdd}
T {set by the first feedback edge} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MPL4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l181 lab=armb}
C {lab_pin.sym} 1180 2100 0 0 {name=l182 lab=arm}
C {lab_pin.sym} 1220 2070 0 0 {name=l183 lab=l2}
C {lab_pin.sym} 1220 2100 0 0 {name=l184 lab=vdd}
T {arm latch} 1260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MNL3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l185 lab=armb}
C {lab_pin.sym} 1580 2100 0 0 {name=l186 lab=qd}
C {lab_pin.sym} 1620 2130 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1620 2100 0 0 {name=l188 lab=vss}
T {set by the first feedback edge} 1660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MNL4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l189 lab=armb}
C {lab_pin.sym} 1980 2100 0 0 {name=l190 lab=arm}
C {lab_pin.sym} 2020 2130 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2020 2100 0 0 {name=l192 lab=vss}
T {arm latch} 2060 2040 0 0 0.2 0.2 {}
