v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine select} -600 -620 0 0 0.5 0.5 {}
T {Ports: clr is gone and kb1..kb4 and stop_s are added. The one-shots are cleared when the gate is reopened, because stop_s then falls and precharges both nodes.} -600 -560 0 0 0.25 0.25 {}
T {Each one-shot is a footed dynamic node held by a keeper. The fine STOP foot opens at stop_d, after the samplers have settled, and the first steered phase edge after it discharges ds.} -600 -530 0 0 0.25 0.25 {}
T {The steered phase drives the bottom device of its stack, and the fine START node has the same stack, foot and drain load, so both one-shots have the same delay.} -600 -500 0 0 0.25 0.25 {}
T {A steered phase still high when stop_d rises would fire ds at once. The previous pulse of PH(k+2) ends before stop_d while the residue is below 400 ps less the pulse width.} -600 -470 0 0 0.25 0.25 {}
C {ipin.sym} -580 -400 0 0 {name=p1 lab=p1}
C {ipin.sym} -580 -370 0 0 {name=p2 lab=p2}
C {ipin.sym} -580 -340 0 0 {name=p3 lab=p3}
C {ipin.sym} -580 -310 0 0 {name=p4 lab=p4}
C {ipin.sym} -580 -280 0 0 {name=p5 lab=k1}
C {ipin.sym} -580 -250 0 0 {name=p6 lab=kb1}
C {ipin.sym} -580 -220 0 0 {name=p7 lab=k2}
C {ipin.sym} -580 -190 0 0 {name=p8 lab=kb2}
C {ipin.sym} -580 -160 0 0 {name=p9 lab=k3}
C {ipin.sym} -580 -130 0 0 {name=p10 lab=kb3}
C {ipin.sym} -580 -100 0 0 {name=p11 lab=k4}
C {ipin.sym} -580 -70 0 0 {name=p12 lab=kb4}
C {ipin.sym} -580 -40 0 0 {name=p13 lab=stop_s}
C {ipin.sym} -580 -10 0 0 {name=p14 lab=stop_d}
C {opin.sym} -580 20 0 0 {name=p15 lab=fine_start}
C {opin.sym} -580 50 0 0 {name=p16 lab=fine_stop}
C {iopin.sym} -580 80 0 0 {name=p17 lab=vdd}
C {iopin.sym} -580 110 0 0 {name=p18 lab=vss}
T {fine STOP one-shot} 0 -420 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mp1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=stop_d}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=ds}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {precharge until stop_d} 50 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Ma1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=ds}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=k1}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=a2}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
T {PH3 for k = 1, decode on top, precharged with ds} 50 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Ma2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=a2}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=kb2}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=a3}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Ma3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=a3}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=p3}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=foot}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=vss}
T {timed phase at the bottom, so no node of an unselected branch shares charge with ds} 50 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=Mb1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l17 lab=ds}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=k2}
C {lab_pin.sym} 320 -70 0 0 {name=l19 lab=b2}
C {lab_pin.sym} 320 -100 0 0 {name=l20 lab=vss}
T {PH4 for k = 2} 350 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mb2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l21 lab=b2}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=kb3}
C {lab_pin.sym} 320 30 0 0 {name=l23 lab=b3}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=Mb3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l25 lab=b3}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=p4}
C {lab_pin.sym} 320 130 0 0 {name=l27 lab=foot}
C {lab_pin.sym} 320 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=Mc1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l29 lab=ds}
C {lab_pin.sym} 580 -100 0 0 {name=l30 lab=k3}
C {lab_pin.sym} 620 -70 0 0 {name=l31 lab=c2}
C {lab_pin.sym} 620 -100 0 0 {name=l32 lab=vss}
T {PH1 for k = 3} 650 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mc2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=c2}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=kb4}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=c3}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mc3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l37 lab=c3}
C {lab_pin.sym} 580 100 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 620 130 0 0 {name=l39 lab=foot}
C {lab_pin.sym} 620 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=Md1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l41 lab=ds}
C {lab_pin.sym} 880 -100 0 0 {name=l42 lab=k4}
C {lab_pin.sym} 920 -70 0 0 {name=l43 lab=d2}
C {lab_pin.sym} 920 -100 0 0 {name=l44 lab=vss}
T {PH2 for k = 4} 950 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Md2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=d2}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=kb1}
C {lab_pin.sym} 920 30 0 0 {name=l47 lab=d3}
C {lab_pin.sym} 920 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Md3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l49 lab=d3}
C {lab_pin.sym} 880 100 0 0 {name=l50 lab=p2}
C {lab_pin.sym} 920 130 0 0 {name=l51 lab=foot}
C {lab_pin.sym} 920 100 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=Me1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l53 lab=ds}
C {lab_pin.sym} 1180 -100 0 0 {name=l54 lab=kb1}
C {lab_pin.sym} 1220 -70 0 0 {name=l55 lab=e2}
C {lab_pin.sym} 1220 -100 0 0 {name=l56 lab=vss}
T {PH2 for 0000, k = 4 of lap -1} 1250 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Me2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=e2}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=kb2}
C {lab_pin.sym} 1220 30 0 0 {name=l59 lab=e3}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Me3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l61 lab=e3}
C {lab_pin.sym} 1180 100 0 0 {name=l62 lab=kb3}
C {lab_pin.sym} 1220 130 0 0 {name=l63 lab=e4}
C {lab_pin.sym} 1220 100 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Me4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=e4}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 1220 230 0 0 {name=l67 lab=foot}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=Mf1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l69 lab=foot}
C {lab_pin.sym} 1480 250 0 0 {name=l70 lab=stop_d}
C {lab_pin.sym} 1520 280 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l72 lab=vss}
T {foot, opens once the samplers have settled} 1550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=Mk1 l=0.4u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l74 lab=fine_stop}
C {lab_pin.sym} 1820 -270 0 0 {name=l75 lab=ds}
C {lab_pin.sym} 1820 -300 0 0 {name=l76 lab=vdd}
T {keeper, weak} 1850 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=Mk2 l=0.4u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l77 lab=ds}
C {lab_pin.sym} 1780 -100 0 0 {name=l78 lab=fine_stop}
C {lab_pin.sym} 1820 -70 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1820 -100 0 0 {name=l80 lab=vss}
T {holds ds low until the gate reopens} 1850 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=Mo1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l82 lab=ds}
C {lab_pin.sym} 2120 -270 0 0 {name=l83 lab=fine_stop}
C {lab_pin.sym} 2120 -300 0 0 {name=l84 lab=vdd}
T {skewed high, fires early on the falling ds} 2150 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=Mo2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l85 lab=fine_stop}
C {lab_pin.sym} 2080 -100 0 0 {name=l86 lab=ds}
C {lab_pin.sym} 2120 -70 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2120 -100 0 0 {name=l88 lab=vss}
T {fine START one-shot} 0 480 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mp2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l90 lab=stop_s}
C {lab_pin.sym} 20 630 0 0 {name=l91 lab=ss}
C {lab_pin.sym} 20 600 0 0 {name=l92 lab=vdd}
T {precharge until stop_s} 50 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Ms1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l93 lab=ss}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l95 lab=s2}
C {lab_pin.sym} 20 800 0 0 {name=l96 lab=vss}
T {stands for the decode devices} 50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Ms2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=s2}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=s3}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Ms3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l101 lab=s3}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=stop_d}
C {lab_pin.sym} 20 1030 0 0 {name=l103 lab=sfoot}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=vss}
T {delayed STOP at the bottom, as a phase} 50 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=Ms4 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l105 lab=ss}
C {lab_pin.sym} 280 800 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 320 830 0 0 {name=l107 lab=sfoot}
C {lab_pin.sym} 320 800 0 0 {name=l108 lab=vss}
T {dummy, off: the drains of the other four branches} 350 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1050 0 0 {name=Mf2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 0 {name=l109 lab=sfoot}
C {lab_pin.sym} 1480 1050 0 0 {name=l110 lab=stop_s}
C {lab_pin.sym} 1520 1080 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 1050 0 0 {name=l112 lab=vss}
T {foot, on before the trigger as in fine STOP} 1550 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=Mk3 l=0.4u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l114 lab=fine_start}
C {lab_pin.sym} 1820 630 0 0 {name=l115 lab=ss}
C {lab_pin.sym} 1820 600 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=Mk4 l=0.4u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l117 lab=ss}
C {lab_pin.sym} 1780 800 0 0 {name=l118 lab=fine_start}
C {lab_pin.sym} 1820 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=Mo3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l122 lab=ss}
C {lab_pin.sym} 2120 630 0 0 {name=l123 lab=fine_start}
C {lab_pin.sym} 2120 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=Mo4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l125 lab=fine_start}
C {lab_pin.sym} 2080 800 0 0 {name=l126 lab=ss}
C {lab_pin.sym} 2120 830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l128 lab=vss}
