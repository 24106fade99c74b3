v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vernier slow element} -400 -420 0 0 0.5 0.5 {}
T {Written by cells/generate/rings.py from its device table; edit the table and run make schematics.} -400 -370 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=clr}
C {opin.sym} -400 -100 0 0 {name=p6 lab=y}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vss}
T {Ports: clr is added to the port list of the teal-vernier architecture (Blocks), because every ring element needs a clear while its ring is stopped and at reset.} -400 120 0 0 0.3 0.3 {}
T {b is edge-triggered: a three-inverter window lets its rising edge set y once, so the driver may hold b high.} -400 150 0 0 0.3 0.3 {}
T {m falls only in a window from the rising edge of a, so the next set never waits for the reset of y to finish.} -400 180 0 0 0.3 0.3 {}
T {The reset of y is a pulse, three inverters wide, from the rising edge of rst, so rst may stay high into the next set.} -400 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Ma l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {timed edge, top of stack} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Maw l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=aw}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=s2}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {a edge window} 445 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Msel l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=s2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {loop enable} 845 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=m}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {holds m, recharges the tuning caps} 1245 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mpw l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=aw}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=m}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {restores m when the window closes} 1645 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mps l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=m}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {holds m while the loop is open} 2045 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Pa1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=a}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=ad1}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {window, re-arms fast} 45 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Na1 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=ad1}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=a}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Pa2 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=ad1}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=ad2}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Na2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=ad2}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=ad1}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=Pa3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=ad2}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=aw}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=Na3 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=aw}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=ad2}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Pb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=b}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=bd1}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {window, three inverters} 45 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Nb1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=bd1}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=b}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Pb2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=bd1}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=bd2}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Nb2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=bd2}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=bd1}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=Pb3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=bd2}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=bw}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Nb3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=bw}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=bd2}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mw1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=b}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=bs_n}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vdd}
T {NAND2 of b and window} 45 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mw2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=bw}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=bs_n}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Mw3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=bs_n}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=b}
C {lab_pin.sym} 820 930 0 0 {name=l83 lab=s3}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mw4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=s3}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=bw}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=Minj l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=bs_n}
C {lab_pin.sym} 1620 930 0 0 {name=l91 lab=y}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=vdd}
T {small injection device} 1645 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=Mt1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=t1}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=vctrl}
C {lab_pin.sym} 2020 930 0 0 {name=l95 lab=m}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=vdd}
T {triode switch} 2045 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Ct1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l97 lab=t1}
C {lab_pin.sym} 0 1230 0 0 {name=l98 lab=vss}
T {unit tuning cap, 10 fF} 45 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mt2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l99 lab=t2}
C {lab_pin.sym} 380 1200 0 0 {name=l100 lab=vctrl}
C {lab_pin.sym} 420 1230 0 0 {name=l101 lab=m}
C {lab_pin.sym} 420 1200 0 0 {name=l102 lab=vdd}
T {triode switch} 445 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=Ct2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l103 lab=t2}
C {lab_pin.sym} 800 1230 0 0 {name=l104 lab=vss}
T {unit tuning cap, 10 fF} 845 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Mt3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l105 lab=t3}
C {lab_pin.sym} 1180 1200 0 0 {name=l106 lab=vctrl}
C {lab_pin.sym} 1220 1230 0 0 {name=l107 lab=m}
C {lab_pin.sym} 1220 1200 0 0 {name=l108 lab=vdd}
T {triode switch} 1245 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=Ct3 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l109 lab=t3}
C {lab_pin.sym} 1600 1230 0 0 {name=l110 lab=vss}
T {unit tuning cap, 10 fF} 1645 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=Mt4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l111 lab=t4}
C {lab_pin.sym} 1980 1200 0 0 {name=l112 lab=vctrl}
C {lab_pin.sym} 2020 1230 0 0 {name=l113 lab=m}
C {lab_pin.sym} 2020 1200 0 0 {name=l114 lab=vdd}
T {triode switch} 2045 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=Ct4 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l115 lab=t4}
C {lab_pin.sym} 0 1530 0 0 {name=l116 lab=vss}
T {unit tuning cap, 10 fF} 45 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=Mt5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l117 lab=t5}
C {lab_pin.sym} 380 1500 0 0 {name=l118 lab=vctrl}
C {lab_pin.sym} 420 1530 0 0 {name=l119 lab=m}
C {lab_pin.sym} 420 1500 0 0 {name=l120 lab=vdd}
T {triode switch} 445 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=Ct5 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l121 lab=t5}
C {lab_pin.sym} 800 1530 0 0 {name=l122 lab=vss}
T {unit tuning cap, 10 fF} 845 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Mt6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l123 lab=t6}
C {lab_pin.sym} 1180 1500 0 0 {name=l124 lab=vctrl}
C {lab_pin.sym} 1220 1530 0 0 {name=l125 lab=m}
C {lab_pin.sym} 1220 1500 0 0 {name=l126 lab=vdd}
T {triode switch} 1245 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=Ct6 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l127 lab=t6}
C {lab_pin.sym} 1600 1530 0 0 {name=l128 lab=vss}
T {unit tuning cap, 10 fF} 1645 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=Mt7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l129 lab=t7}
C {lab_pin.sym} 1980 1500 0 0 {name=l130 lab=vctrl}
C {lab_pin.sym} 2020 1530 0 0 {name=l131 lab=m}
C {lab_pin.sym} 2020 1500 0 0 {name=l132 lab=vdd}
T {triode switch} 2045 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=Ct7 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l133 lab=t7}
C {lab_pin.sym} 0 1830 0 0 {name=l134 lab=vss}
T {unit tuning cap, 10 fF} 45 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=Mt8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l135 lab=t8}
C {lab_pin.sym} 380 1800 0 0 {name=l136 lab=vctrl}
C {lab_pin.sym} 420 1830 0 0 {name=l137 lab=m}
C {lab_pin.sym} 420 1800 0 0 {name=l138 lab=vdd}
T {triode switch} 445 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=Ct8 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l139 lab=t8}
C {lab_pin.sym} 800 1830 0 0 {name=l140 lab=vss}
T {unit tuning cap, 10 fF} 845 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=Mt9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l141 lab=t9}
C {lab_pin.sym} 1180 1800 0 0 {name=l142 lab=vctrl}
C {lab_pin.sym} 1220 1830 0 0 {name=l143 lab=m}
C {lab_pin.sym} 1220 1800 0 0 {name=l144 lab=vdd}
T {triode switch} 1245 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=Ct9 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l145 lab=t9}
C {lab_pin.sym} 1600 1830 0 0 {name=l146 lab=vss}
T {unit tuning cap, 10 fF} 1645 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=Mop l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l148 lab=m}
C {lab_pin.sym} 2020 1830 0 0 {name=l149 lab=y}
C {lab_pin.sym} 2020 1800 0 0 {name=l150 lab=vdd}
T {sets y, skewed up} 2045 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=Pk1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l152 lab=y}
C {lab_pin.sym} 20 2130 0 0 {name=l153 lab=yk}
C {lab_pin.sym} 20 2100 0 0 {name=l154 lab=vdd}
T {keeper} 45 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=Nk1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l155 lab=yk}
C {lab_pin.sym} 380 2100 0 0 {name=l156 lab=y}
C {lab_pin.sym} 420 2130 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 420 2100 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=Mkp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 780 2100 0 0 {name=l160 lab=yk}
C {lab_pin.sym} 820 2130 0 0 {name=l161 lab=y}
C {lab_pin.sym} 820 2100 0 0 {name=l162 lab=vdd}
T {holds y high against coupling} 845 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=Mkn l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l163 lab=y}
C {lab_pin.sym} 1180 2100 0 0 {name=l164 lab=yk}
C {lab_pin.sym} 1220 2130 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l166 lab=vss}
T {weak, loses to the set} 1245 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=Mr l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l167 lab=y}
C {lab_pin.sym} 1580 2100 0 0 {name=l168 lab=rst}
C {lab_pin.sym} 1620 2130 0 0 {name=l169 lab=s5}
C {lab_pin.sym} 1620 2100 0 0 {name=l170 lab=vss}
T {reset stack} 1645 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=Mrw l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l171 lab=s5}
C {lab_pin.sym} 1980 2100 0 0 {name=l172 lab=rw}
C {lab_pin.sym} 2020 2130 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 2020 2100 0 0 {name=l174 lab=vss}
T {rst edge window} 2045 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Pr1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l176 lab=rst}
C {lab_pin.sym} 20 2430 0 0 {name=l177 lab=rd1}
C {lab_pin.sym} 20 2400 0 0 {name=l178 lab=vdd}
T {window, re-arms fast} 45 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=Nr1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l179 lab=rd1}
C {lab_pin.sym} 380 2400 0 0 {name=l180 lab=rst}
C {lab_pin.sym} 420 2430 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=Pr2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 780 2400 0 0 {name=l184 lab=rd1}
C {lab_pin.sym} 820 2430 0 0 {name=l185 lab=rd2}
C {lab_pin.sym} 820 2400 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=Nr2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l187 lab=rd2}
C {lab_pin.sym} 1180 2400 0 0 {name=l188 lab=rd1}
C {lab_pin.sym} 1220 2430 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=Pr3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1580 2400 0 0 {name=l192 lab=rd2}
C {lab_pin.sym} 1620 2430 0 0 {name=l193 lab=rw}
C {lab_pin.sym} 1620 2400 0 0 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=Nr3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l195 lab=rw}
C {lab_pin.sym} 1980 2400 0 0 {name=l196 lab=rd2}
C {lab_pin.sym} 2020 2430 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=Mclr l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l199 lab=y}
C {lab_pin.sym} -20 2700 0 0 {name=l200 lab=clr}
C {lab_pin.sym} 20 2730 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=l202 lab=vss}
T {clear holds y low} 45 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=Mdm l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 380 2700 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 420 2730 0 0 {name=l205 lab=m}
C {lab_pin.sym} 420 2700 0 0 {name=l206 lab=vss}
T {dummy drain on m, Ma/8} 445 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=Mdk l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l207 lab=m}
C {lab_pin.sym} 780 2700 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 820 2730 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 820 2700 0 0 {name=l210 lab=vdd}
T {dummy drain on m, Mpw/8} 845 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=Mdo l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1180 2700 0 0 {name=l212 lab=m}
C {lab_pin.sym} 1220 2730 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1220 2700 0 0 {name=l214 lab=vdd}
T {dummy gate on m, Mop/8} 1245 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2700 0 0 {name=Mdy l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l215 lab=y}
C {lab_pin.sym} 1580 2700 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 1620 2730 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1620 2700 0 0 {name=l218 lab=vdd}
T {dummy drain on y, Mop/8} 1645 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=Mdr l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1980 2700 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 2020 2730 0 0 {name=l221 lab=y}
C {lab_pin.sym} 2020 2700 0 0 {name=l222 lab=vss}
T {dummy drain on y, Mr/8} 2045 2745 0 0 0.2 0.2 {}
