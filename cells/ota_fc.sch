v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode loop integrator} -800 -700 0 0 0.5 0.5 {}
T {The output cascodes run at low current density so that the output keeps its gain within 0.3 V of either rail.} -800 -640 0 0 0.25 0.25 {}
C {ipin.sym} -800 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -520 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -480 0 0 {name=p3 lab=out}
C {ipin.sym} -800 -440 0 0 {name=p4 lab=vbn}
C {ipin.sym} -800 -400 0 0 {name=p5 lab=vbp}
C {ipin.sym} -800 -360 0 0 {name=p6 lab=vbcn}
C {ipin.sym} -800 -320 0 0 {name=p7 lab=vbcp}
C {ipin.sym} -800 -280 0 0 {name=p8 lab=en}
C {iopin.sym} -800 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -800 -200 0 0 {name=p10 lab=vss}
T {Disable} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} -380 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=vdd}
T {minimum} -350 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -420 300 0 0 {name=l6 lab=en}
C {lab_pin.sym} -380 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 300 0 0 {name=l8 lab=vss}
T {minimum} -350 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {shorts the inputs while disabled, small leakage on inn} 50 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=inn}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
T {shorts the inputs while disabled} 50 350 0 0 0.2 0.2 {}
T {Input pair} 400 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN2 l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=f1}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=vss}
T {weak inversion, 20 uA} 450 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN3 l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=f2}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 820 330 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=vss}
T {weak inversion, 20 uA} 850 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN1 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 580 600 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 620 630 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l28 lab=vss}
T {tail, four bias units, 40 uA: gm / Cf, the zero through Cf, well above the DLL loop bandwidth} 650 650 0 0 0.2 0.2 {}
T {Folding and output} 1200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP1 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 1220 -270 0 0 {name=l31 lab=f1}
C {lab_pin.sym} 1220 -300 0 0 {name=l32 lab=vdd}
T {folding source, 40 uA} 1250 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=f1}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=vbcp}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=o1}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vdd}
T {wide for a small overdrive at the top of the range} 1250 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN4 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=o1}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=vbcn}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=m1}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
T {wide for a small overdrive at the bottom of the range} 1250 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN6 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l41 lab=m1}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 1220 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l44 lab=vss}
T {wide-swing mirror, 20 uA} 1250 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MP2 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1620 -270 0 0 {name=l47 lab=f2}
C {lab_pin.sym} 1620 -300 0 0 {name=l48 lab=vdd}
T {folding source, 40 uA} 1650 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP4 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l49 lab=f2}
C {lab_pin.sym} 1580 0 0 0 {name=l50 lab=vbcp}
C {lab_pin.sym} 1620 30 0 0 {name=l51 lab=out}
C {lab_pin.sym} 1620 0 0 0 {name=l52 lab=vdd}
T {as MP3} 1650 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN5 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1580 300 0 0 {name=l54 lab=vbcn}
C {lab_pin.sym} 1620 330 0 0 {name=l55 lab=m2}
C {lab_pin.sym} 1620 300 0 0 {name=l56 lab=vss}
T {as MN4} 1650 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN7 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=m2}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=o1}
C {lab_pin.sym} 1620 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=vss}
T {wide-swing mirror, 20 uA} 1650 650 0 0 0.2 0.2 {}
