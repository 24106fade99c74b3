v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START latch} -400 -420 0 0 0.5 0.5 {}
T {Written by cells/generate/rings.py from its device table; edit the table and run make schematics.} -400 -370 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=start}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=rn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=sel}
C {opin.sym} -400 -180 0 0 {name=p4 lab=clr}
C {opin.sym} -400 -140 0 0 {name=p5 lab=gate_open}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {Ports: clr is added to the port list of the teal-vernier architecture (Blocks) and there is no separate injection port, because sel also drives b of element 1.} -400 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Ps1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=start}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sd1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {start edge window} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Ns1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=sd1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=start}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Ps2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=sd1}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=sd2}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Ns2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=sd2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=sd1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Ps3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=sd2}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=sd3}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Ns3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=sd3}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=sd2}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Ms1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=start}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=set_n}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {NAND3 of start, window, rn} 45 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Ms2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=sd3}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=set_n}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Ms3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=rn}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=set_n}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Ms4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=set_n}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=start}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=n1}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Ms5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=sd3}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=Ms6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=rn}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Ml1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=set_n}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=q}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {NAND2 latch, run side} 45 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Ml2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=q_n}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=q}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Ml3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=q}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=set_n}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=l1}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Ml4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=l1}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=q_n}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=Ml5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=q_n}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=vdd}
T {NAND2 latch, rn side} 1645 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=Ml6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=rn}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=q_n}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Ml7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=q_n}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=q}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=l2}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=Ml8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=l2}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=rn}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=Pc1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=q}
C {lab_pin.sym} 820 930 0 0 {name=l83 lab=cq1}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=vdd}
T {light load on the latch} 845 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Nc1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=cq1}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=q}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=Pc2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=cq1}
C {lab_pin.sym} 1620 930 0 0 {name=l91 lab=cq2}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=Nc2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=cq2}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=cq1}
C {lab_pin.sym} 2020 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Pc3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=cq2}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=clr}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
T {clears four elements} 45 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Nc3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l101 lab=clr}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=cq2}
C {lab_pin.sym} 420 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=Pe1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=q}
C {lab_pin.sym} 820 1230 0 0 {name=l107 lab=sq1}
C {lab_pin.sym} 820 1200 0 0 {name=l108 lab=vdd}
T {light load on the latch} 845 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Ne1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=sq1}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=q}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Pe2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=sq1}
C {lab_pin.sym} 1620 1230 0 0 {name=l115 lab=sq2}
C {lab_pin.sym} 1620 1200 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=Ne2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l117 lab=sq2}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=sq1}
C {lab_pin.sym} 2020 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Pe3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=sq2}
C {lab_pin.sym} 20 1530 0 0 {name=l123 lab=sq3}
C {lab_pin.sym} 20 1500 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=Ne3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l125 lab=sq3}
C {lab_pin.sym} 380 1500 0 0 {name=l126 lab=sq2}
C {lab_pin.sym} 420 1530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=Pe4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 780 1500 0 0 {name=l130 lab=sq3}
C {lab_pin.sym} 820 1530 0 0 {name=l131 lab=sel}
C {lab_pin.sym} 820 1500 0 0 {name=l132 lab=vdd}
T {drives sel and b of element 1} 845 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Ne4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l133 lab=sel}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=sq3}
C {lab_pin.sym} 1220 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=Pg1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1580 1500 0 0 {name=l138 lab=q}
C {lab_pin.sym} 1620 1530 0 0 {name=l139 lab=gd1}
C {lab_pin.sym} 1620 1500 0 0 {name=l140 lab=vdd}
T {light load on the latch} 1645 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=Ng1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l141 lab=gd1}
C {lab_pin.sym} 1980 1500 0 0 {name=l142 lab=q}
C {lab_pin.sym} 2020 1530 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Pg2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=gd1}
C {lab_pin.sym} 20 1830 0 0 {name=l147 lab=gate_open}
C {lab_pin.sym} 20 1800 0 0 {name=l148 lab=vdd}
T {drives the STOP gate} 45 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=Ng2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l149 lab=gate_open}
C {lab_pin.sym} 380 1800 0 0 {name=l150 lab=gd1}
C {lab_pin.sym} 420 1830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l152 lab=vss}
