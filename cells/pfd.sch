v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} -800 -500 0 0 0.5 0.5 {}
T {The reference half stays disarmed from enable until the first feedback edge, so the first comparison asks for more delay.} -800 -440 0 0 0.25 0.25 {}
C {ipin.sym} -800 -360 0 0 {name=p1 lab=ref}
C {ipin.sym} -800 -320 0 0 {name=p2 lab=fb}
C {ipin.sym} -800 -280 0 0 {name=p3 lab=en}
C {opin.sym} -800 -240 0 0 {name=p4 lab=up}
C {opin.sym} -800 -200 0 0 {name=p5 lab=upb}
C {opin.sym} -800 -160 0 0 {name=p6 lab=dn}
C {opin.sym} -800 -120 0 0 {name=p7 lab=dnb}
C {iopin.sym} -800 -80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -800 -40 0 0 {name=p9 lab=vss}
T {Arm latch} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} -380 30 0 0 {name=l3 lab=hold}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=vdd}
T {wins over MNH while en is low} -350 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MNH l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l5 lab=hold}
C {lab_pin.sym} -420 300 0 0 {name=l6 lab=dn}
C {lab_pin.sym} -380 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 300 0 0 {name=l8 lab=vss}
T {weak, refreshed by every dn pulse} -350 350 0 0 0.2 0.2 {}
T {Reference half} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1U l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=pu}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {precharge blocked while held} 50 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MP2U l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=pu}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 20 180 0 0 {name=l15 lab=xu}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=vdd}
T {precharge while ref is low} 50 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1U l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=xu}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=ru}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {reset stack, strong so xu empties before it opens} 50 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MN2U l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l21 lab=ru}
C {lab_pin.sym} -20 450 0 0 {name=l22 lab=up}
C {lab_pin.sym} 20 480 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l24 lab=vss}
T {reset stack} 50 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3U l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=xu}
C {lab_pin.sym} 420 30 0 0 {name=l27 lab=yu}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
T {ends the pulse once xu falls} 450 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN3U l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=yu}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=ref}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=eu}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {evaluates on the rising edge} 450 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MN4U l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l33 lab=eu}
C {lab_pin.sym} 380 450 0 0 {name=l34 lab=xu}
C {lab_pin.sym} 420 480 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 450 0 0 {name=l36 lab=vss}
T {armed by xu} 450 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP4U l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=yu}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=up}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=vdd}
T {fast rise, NMOS switch makes first} 850 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN5U l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=up}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=yu}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {slow fall keeps both stacks on to the end} 850 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP5U l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=up}
C {lab_pin.sym} 1220 30 0 0 {name=l47 lab=upb}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=vdd}
T {high threshold, dump side closes early} 1250 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN6U l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=upb}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=up}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vss}
T {slow fall, dump side opens late} 1250 250 0 0 0.2 0.2 {}
T {Feedback half} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MP2D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 950 0 0 {name=l54 lab=fb}
C {lab_pin.sym} 20 980 0 0 {name=l55 lab=xd}
C {lab_pin.sym} 20 950 0 0 {name=l56 lab=vdd}
T {precharge while fb is low, loads fb as ref is loaded} 50 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN1D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l57 lab=xd}
C {lab_pin.sym} -20 1100 0 0 {name=l58 lab=up}
C {lab_pin.sym} 20 1130 0 0 {name=l59 lab=rd}
C {lab_pin.sym} 20 1100 0 0 {name=l60 lab=vss}
T {reset stack, as in the reference half} 50 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MN2D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l61 lab=rd}
C {lab_pin.sym} -20 1250 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 20 1280 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 1250 0 0 {name=l64 lab=vss}
T {reset stack} 50 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP3D l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l66 lab=xd}
C {lab_pin.sym} 420 830 0 0 {name=l67 lab=yd}
C {lab_pin.sym} 420 800 0 0 {name=l68 lab=vdd}
T {ends the pulse once xd falls} 450 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MN3D l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l69 lab=yd}
C {lab_pin.sym} 380 1100 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 420 1130 0 0 {name=l71 lab=ed}
C {lab_pin.sym} 420 1100 0 0 {name=l72 lab=vss}
T {evaluates on the rising edge} 450 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MN4D l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l73 lab=ed}
C {lab_pin.sym} 380 1250 0 0 {name=l74 lab=xd}
C {lab_pin.sym} 420 1280 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 1250 0 0 {name=l76 lab=vss}
T {armed by xd} 450 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP4D l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l78 lab=yd}
C {lab_pin.sym} 820 830 0 0 {name=l79 lab=dn}
C {lab_pin.sym} 820 800 0 0 {name=l80 lab=vdd}
T {drives the dump switch and both stacks} 850 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MN5D l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 780 1100 0 0 {name=l82 lab=yd}
C {lab_pin.sym} 820 1130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 1100 0 0 {name=l84 lab=vss}
T {returns the current to the dump early} 850 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MP5D l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l86 lab=dn}
C {lab_pin.sym} 1220 830 0 0 {name=l87 lab=dnb}
C {lab_pin.sym} 1220 800 0 0 {name=l88 lab=vdd}
T {strong, sets the DN on-time, balanced on the pump bench} 1250 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MN6D l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l89 lab=dnb}
C {lab_pin.sym} 1180 1100 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 1220 1130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 1100 0 0 {name=l92 lab=vss}
T {weak, sets the DN on-time: 0.34 um puts the closed loop at 400 ps at tt (0.37 left it 4.9 ps long, 0.30 6.7 ps short)} 1250 1050 0 0 0.2 0.2 {}
