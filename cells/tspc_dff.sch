v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flip-flop} -400 -720 0 0 0.5 0.5 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=rn}
C {opin.sym} -400 -440 0 0 {name=p4 lab=q}
C {opin.sym} -400 -400 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=vss}
T {MN12 opens the pull-down of qb while rn is low, so MP11 sets qb without a fight at either clock level.
Release rn while clk is low, because a y left high by the last sample pulls qb low at the release.
Stages 2 and 3 keep separate clocked feet. A shared foot lets the precharged y charge a low qb.} -400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {twice MP2, so x rises soon after a falling d} 45 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {clock device, kept small for the phase's load} 45 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=x}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {single device, balances the stack above} 45 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=y}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vdd}
T {precharge of y} 445 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=y}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=x}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=ya}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=vss}
T {y falls early in the high phase} 445 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l21 lab=ya}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 420 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l24 lab=vss}
T {as MN5} 445 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l50 lab=rn}
C {lab_pin.sym} 820 -270 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 820 -300 0 0 {name=l52 lab=vdd}
T {reset sets qb, small to keep qb light} 845 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=y}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=qb}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd}
T {drives qb, the Johnson feedback} 845 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=qa}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
T {stack of three, matches MP7} 845 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l33 lab=qa}
C {lab_pin.sym} 780 600 0 0 {name=l34 lab=y}
C {lab_pin.sym} 820 630 0 0 {name=l35 lab=qr}
C {lab_pin.sym} 820 600 0 0 {name=l36 lab=vss}
T {as MN8} 845 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MN12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l45 lab=qr}
C {lab_pin.sym} 780 900 0 0 {name=l46 lab=rn}
C {lab_pin.sym} 820 930 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l48 lab=vss}
T {reset opens the stack} 845 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=q}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vdd}
T {weak on purpose: a rising q comes late, which widens the capture window} 1245 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN10 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=q}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1220 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=vss}
T {strong, so a falling q settles early} 1245 240 0 0 0.2 0.2 {}
