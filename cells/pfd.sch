v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} -800 -500 0 0 0.5 0.5 {}
T {Each side empties its x once its output has fired and while its input is still high, when its precharge is off, so the precharge never fights a discharge. A side whose input has already fallen keeps x charged and takes its next edge as soon as the reset ends. The two sides are drawn alike. The reference side stays disarmed from enable until the first feedback edge.} -800 -440 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MPH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} -380 30 0 0 {name=l3 lab=hold}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=vdd}
T {wins over MNH while en is low} -350 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l5 lab=hold}
C {lab_pin.sym} -420 300 0 0 {name=l6 lab=dn}
C {lab_pin.sym} -380 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 300 0 0 {name=l8 lab=vss}
T {first dn arms the reference side} -350 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=MNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=l9 lab=xu}
C {lab_pin.sym} -420 600 0 0 {name=l10 lab=hold}
C {lab_pin.sym} -380 630 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -380 600 0 0 {name=l12 lab=vss}
T {holds xu low against MP1U while disarmed, wide so the eval stack stays off} -350 650 0 0 0.2 0.2 {}
T {Shared reset} -400 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1000 0 0 {name=MPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 970 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -420 1000 0 0 {name=l14 lab=dn}
C {lab_pin.sym} -380 1030 0 0 {name=l15 lab=rstb}
C {lab_pin.sym} -380 1000 0 0 {name=l16 lab=vdd}
T {ends the reset once dn falls, rstb floats low until then} -350 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1300 0 0 {name=MNR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1270 0 0 {name=l17 lab=rstb}
C {lab_pin.sym} -420 1300 0 0 {name=l18 lab=up}
C {lab_pin.sym} -380 1330 0 0 {name=l19 lab=kr}
C {lab_pin.sym} -380 1300 0 0 {name=l20 lab=vss}
T {fast fall, starts the reset} -350 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1450 0 0 {name=MNR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1420 0 0 {name=l21 lab=kr}
C {lab_pin.sym} -420 1450 0 0 {name=l22 lab=dn}
C {lab_pin.sym} -380 1480 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -380 1450 0 0 {name=l24 lab=vss}
T {as MNR1} -350 1500 0 0 0.2 0.2 {}
T {Reference side} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1U l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=xu}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=vdd}
T {precharge while ref is low, never against the reset} 50 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1U l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=xu}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=ref}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=k1u}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vss}
T {empties xu once up has fired, so a ref still high after the reset cannot fire again. Narrow: at 1.5 um it emptied xu before upb had fallen at ss_hot} 50 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MN2U l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l33 lab=k1u}
C {lab_pin.sym} -20 450 0 0 {name=l34 lab=up}
C {lab_pin.sym} 20 480 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l36 lab=vss}
T {as MN1U} 50 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN4U l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l41 lab=upb}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=ref}
C {lab_pin.sym} 420 330 0 0 {name=l43 lab=eu}
C {lab_pin.sym} 420 300 0 0 {name=l44 lab=vss}
T {evaluates on the rising edge, 2 um to pull upb down within the ss_hot pulse} 450 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MN5U l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l45 lab=eu}
C {lab_pin.sym} 380 450 0 0 {name=l46 lab=xu}
C {lab_pin.sym} 420 480 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 450 0 0 {name=l48 lab=vss}
T {armed by xu} 450 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2U l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 420 30 0 0 {name=l51 lab=upb}
C {lab_pin.sym} 420 0 0 0 {name=l52 lab=vdd}
T {reset, then upb floats high until the next edge} 450 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP3U l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l54 lab=upb}
C {lab_pin.sym} 820 30 0 0 {name=l55 lab=up}
C {lab_pin.sym} 820 0 0 0 {name=l56 lab=vdd}
T {drives the pump switch and both reset stacks} 850 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN6U l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l57 lab=up}
C {lab_pin.sym} 780 300 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 820 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l60 lab=vss}
T {as MP3U} 850 250 0 0 0.2 0.2 {}
T {Feedback side, drawn as the reference side} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l62 lab=fb}
C {lab_pin.sym} 20 1030 0 0 {name=l63 lab=xd}
C {lab_pin.sym} 20 1000 0 0 {name=l64 lab=vdd}
T {as MP1U} 50 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN1D l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l65 lab=xd}
C {lab_pin.sym} -20 1300 0 0 {name=l66 lab=fb}
C {lab_pin.sym} 20 1330 0 0 {name=l67 lab=k1d}
C {lab_pin.sym} 20 1300 0 0 {name=l68 lab=vss}
T {as MN1U} 50 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1450 0 0 {name=MN2D l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 0 {name=l69 lab=k1d}
C {lab_pin.sym} -20 1450 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 20 1480 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 1450 0 0 {name=l72 lab=vss}
T {as MN2U} 50 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MN4D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l77 lab=dnb}
C {lab_pin.sym} 380 1300 0 0 {name=l78 lab=fb}
C {lab_pin.sym} 420 1330 0 0 {name=l79 lab=ed}
C {lab_pin.sym} 420 1300 0 0 {name=l80 lab=vss}
T {as MN4U} 450 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1450 0 0 {name=MN5D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1420 0 0 {name=l81 lab=ed}
C {lab_pin.sym} 380 1450 0 0 {name=l82 lab=xd}
C {lab_pin.sym} 420 1480 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 420 1450 0 0 {name=l84 lab=vss}
T {as MN5U} 450 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP2D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l86 lab=rstb}
C {lab_pin.sym} 420 1030 0 0 {name=l87 lab=dnb}
C {lab_pin.sym} 420 1000 0 0 {name=l88 lab=vdd}
T {as MP2U} 450 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MP3D l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l90 lab=dnb}
C {lab_pin.sym} 820 1030 0 0 {name=l91 lab=dn}
C {lab_pin.sym} 820 1000 0 0 {name=l92 lab=vdd}
T {as MP3U} 850 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MN6D l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l93 lab=dn}
C {lab_pin.sym} 780 1300 0 0 {name=l94 lab=dnb}
C {lab_pin.sym} 820 1330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l96 lab=vss}
T {as MN6U} 850 1250 0 0 0.2 0.2 {}
