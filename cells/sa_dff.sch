v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strong-arm sampler} -400 -720 0 0 0.5 0.5 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -520 0 0 {name=p3 lab=q}
C {opin.sym} -400 -480 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
T {Both outputs are set by a PMOS from sb or rb and cleared through an NMOS stack that the
same node has switched off, so no device ever fights another. While the clock is low the
high output floats and the low one is held through its stack.} -400 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=db}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {complement, fast} 45 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=XB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=db}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=d}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {half of XB1, balanced edges} 45 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=XL1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=left}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=vdd}
T {Precharges left to vdd. Through XX1 alone it stops near vdd - Vt,
and the node left low last time pulls its output down by charge sharing.} 445 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=XL2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 820 -370 0 0 {name=l15 lab=right}
C {lab_pin.sym} 820 -400 0 0 {name=l16 lab=vdd}
T {precharge, as XL1} 845 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=XC1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
T {precharge, full level at ss within the low phase} 445 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=XC2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 820 -170 0 0 {name=l23 lab=rb}
C {lab_pin.sym} 820 -200 0 0 {name=l24 lab=vdd}
T {precharge, as XC1} 845 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=XY1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=rb}
C {lab_pin.sym} 420 30 0 0 {name=l27 lab=sb}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
T {cross-coupled PMOS, half of XX1} 445 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=XY2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=sb}
C {lab_pin.sym} 820 30 0 0 {name=l31 lab=rb}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=vdd}
T {cross-coupled PMOS, as XY1} 845 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=XX1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=sb}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=rb}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=left}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=vss}
T {cross-coupled NMOS, small load on sb} 445 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=XX2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l37 lab=rb}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=sb}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=right}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=vss}
T {cross-coupled NMOS, as XX1} 845 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=XI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=left}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=d}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vss}
T {input pair, wide for a fast first discharge} 445 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=XI2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l45 lab=right}
C {lab_pin.sym} 780 400 0 0 {name=l46 lab=db}
C {lab_pin.sym} 820 430 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 820 400 0 0 {name=l48 lab=vss}
T {input pair, matched to XI1} 845 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=XT l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 620 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l52 lab=vss}
T {tail, twice the pair so it never limits the first discharge} 645 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=XO1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=sb}
C {lab_pin.sym} 1320 30 0 0 {name=l55 lab=q}
C {lab_pin.sym} 1320 0 0 0 {name=l56 lab=vdd}
T {sets q, drives the select stack and bridge} 1345 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=XO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1280 200 0 0 {name=l58 lab=sb}
C {lab_pin.sym} 1320 230 0 0 {name=l59 lab=qn}
C {lab_pin.sym} 1320 200 0 0 {name=l60 lab=vss}
T {opens the clear of q before XO1 sets it} 1345 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=XO5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l61 lab=qn}
C {lab_pin.sym} 1280 400 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1320 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l64 lab=vss}
T {clears q once qb is set, as XO3} 1345 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=XO2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l66 lab=rb}
C {lab_pin.sym} 1720 30 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 1720 0 0 0 {name=l68 lab=vdd}
T {sets qb, as XO1} 1745 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=XO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 1680 200 0 0 {name=l70 lab=rb}
C {lab_pin.sym} 1720 230 0 0 {name=l71 lab=qbn}
C {lab_pin.sym} 1720 200 0 0 {name=l72 lab=vss}
T {opens the clear of qb, as XO3} 1745 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=XO6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l73 lab=qbn}
C {lab_pin.sym} 1680 400 0 0 {name=l74 lab=q}
C {lab_pin.sym} 1720 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1720 400 0 0 {name=l76 lab=vss}
T {clears qb once q is set, as XO3} 1745 390 0 0 0.2 0.2 {}
