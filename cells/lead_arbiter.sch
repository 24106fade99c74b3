v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vernier lead arbiter} -500 -560 0 0 0.5 0.5 {}
T {x and y idle high. The tap that rises first pulls its own node low, and that node cuts the other's stack,
so the pair is a cross-coupled NAND in which each input also holds its node low after the tap has fallen.} -500 -500 0 0 0.25 0.25 {}
T {A node is cleared only while clr is high and the other tap is low. The loser's stack is then off, so a
cleared grant never passes to the other side, and a lead of any length is held until the other tap has fallen.} -500 -440 0 0 0.25 0.25 {}
C {ipin.sym} -500 -360 0 0 {name=p1 lab=s}
C {ipin.sym} -500 -320 0 0 {name=p2 lab=f}
C {ipin.sym} -500 -280 0 0 {name=p3 lab=clr}
C {opin.sym} -500 -240 0 0 {name=p4 lab=lead}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -160 0 0 {name=p6 lab=vss}
T {mutual exclusion} -20 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPys l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=y}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=vdd}
T {restores x once y has won} 45 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNs l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=x}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=s}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=ms}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {slow request, on top so that the cross-coupled device below works from ground} 45 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNys l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=ms}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=y}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {cut by y, wide for the gain of the pair near its balance point} 45 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MPxf l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 -250 0 0 {name=l14 lab=x}
C {lab_pin.sym} 220 -220 0 0 {name=l15 lab=y}
C {lab_pin.sym} 220 -250 0 0 {name=l16 lab=vdd}
T {as MPys} 245 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNf l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=y}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=f}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=mf}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=vss}
T {fast request} 245 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNxf l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l21 lab=mf}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=x}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=vss}
T {as MNys} 245 350 0 0 0.2 0.2 {}
T {clears} 430 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -250 0 0 {name=MPcsf l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -280 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 430 -250 0 0 {name=l26 lab=f}
C {lab_pin.sym} 470 -220 0 0 {name=l27 lab=cs}
C {lab_pin.sym} 470 -250 0 0 {name=l28 lab=vdd}
T {only while the fast tap is low} 495 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -50 0 0 {name=MPcs l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -80 0 0 {name=l29 lab=cs}
C {lab_pin.sym} 430 -50 0 0 {name=l30 lab=clrb}
C {lab_pin.sym} 470 -20 0 0 {name=l31 lab=x}
C {lab_pin.sym} 470 -50 0 0 {name=l32 lab=vdd}
T {clears x, wide enough to bring it back to vdd in the 100 ps between the fast tap falling and the end of clr, so that the next pass starts from equal nodes} 495 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -250 0 0 {name=MPcfs l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -280 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 630 -250 0 0 {name=l34 lab=s}
C {lab_pin.sym} 670 -220 0 0 {name=l35 lab=cf}
C {lab_pin.sym} 670 -250 0 0 {name=l36 lab=vdd}
T {only while the slow tap is low} 695 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -50 0 0 {name=MPcf l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -80 0 0 {name=l37 lab=cf}
C {lab_pin.sym} 630 -50 0 0 {name=l38 lab=clrb}
C {lab_pin.sym} 670 -20 0 0 {name=l39 lab=y}
C {lab_pin.sym} 670 -50 0 0 {name=l40 lab=vdd}
T {as MPcs} 695 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -250 0 0 {name=MPi l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -280 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 830 -250 0 0 {name=l42 lab=clr}
C {lab_pin.sym} 870 -220 0 0 {name=l43 lab=clrb}
C {lab_pin.sym} 870 -250 0 0 {name=l44 lab=vdd}
T {one inverter for both clears} 895 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 100 0 0 {name=MNi l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 70 0 0 {name=l45 lab=clrb}
C {lab_pin.sym} 830 100 0 0 {name=l46 lab=clr}
C {lab_pin.sym} 870 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 870 100 0 0 {name=l48 lab=vss}
T {metastability filter} 1080 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=MPgs l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 0 {name=l49 lab=y}
C {lab_pin.sym} 1080 -250 0 0 {name=l50 lab=x}
C {lab_pin.sym} 1120 -220 0 0 {name=l51 lab=gs}
C {lab_pin.sym} 1120 -250 0 0 {name=l52 lab=y}
T {slow grant, unread, kept so that x and y carry the same load} 1145 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNgs l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l53 lab=gs}
C {lab_pin.sym} 1080 100 0 0 {name=l54 lab=x}
C {lab_pin.sym} 1120 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=MPgf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l57 lab=x}
C {lab_pin.sym} 1280 -250 0 0 {name=l58 lab=y}
C {lab_pin.sym} 1320 -220 0 0 {name=l59 lab=gf}
C {lab_pin.sym} 1320 -250 0 0 {name=l60 lab=x}
T {gf rises only once y is a threshold below x. The well sits on the source against the body effect.} 1345 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNgf l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l61 lab=gf}
C {lab_pin.sym} 1280 100 0 0 {name=l62 lab=y}
C {lab_pin.sym} 1320 130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l64 lab=vss}
T {holds gf low while y is high} 1345 150 0 0 0.2 0.2 {}
T {output buffer} 1530 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -250 0 0 {name=MPb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -280 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1530 -250 0 0 {name=l66 lab=gf}
C {lab_pin.sym} 1570 -220 0 0 {name=l67 lab=gfb}
C {lab_pin.sym} 1570 -250 0 0 {name=l68 lab=vdd}
T {small, so that the filter output rises quickly} 1595 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 100 0 0 {name=MNb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 70 0 0 {name=l69 lab=gfb}
C {lab_pin.sym} 1530 100 0 0 {name=l70 lab=gf}
C {lab_pin.sym} 1570 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1570 100 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -250 0 0 {name=MPb2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -280 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1730 -250 0 0 {name=l74 lab=gfb}
C {lab_pin.sym} 1770 -220 0 0 {name=l75 lab=lead}
C {lab_pin.sym} 1770 -250 0 0 {name=l76 lab=vdd}
T {drives the counter input and its wire} 1795 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 100 0 0 {name=MNb2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 70 0 0 {name=l77 lab=lead}
C {lab_pin.sym} 1730 100 0 0 {name=l78 lab=gfb}
C {lab_pin.sym} 1770 130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1770 100 0 0 {name=l80 lab=vss}
