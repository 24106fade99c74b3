v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=dnb}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {sink, two units: with the integrator's gm this keeps the loop well below the gm / Cf zero} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=up}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {up switch} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=upb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {steers into the dump node} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {fixed half of the source} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vpc}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {trimmed half, set by the replica} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=dnb}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {dn switch} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=x}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {steers into the dump node} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=rn}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {replica sink, half the sink} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=r}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=rn}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {replica of the closed switch} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=r}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=rp}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {replica of the closed switch} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MP11 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=rp}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vdd}
T {replica fixed half} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP13 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=rp}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=vpc}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vdd}
T {replica trimmed half} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=r}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=vss}
T {dominant pole of the replica loop} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP21 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l51 lab=ts}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=vdd}
T {servo tail} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP22 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l55 lab=na}
C {lab_pin.sym} 780 600 0 0 {name=l56 lab=r}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=ts}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=vdd}
T {servo pair} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP23 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=out}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=ts}
C {lab_pin.sym} 1220 600 0 0 {name=l62 lab=vdd}
T {servo pair} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN21 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l63 lab=na}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=na}
C {lab_pin.sym} 1620 630 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l66 lab=vss}
T {servo load} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN22 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 1980 600 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 2020 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l70 lab=vss}
T {servo load} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN23 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l71 lab=vpc}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=na}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l74 lab=vss}
T {turns the r side current around} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MP24 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l75 lab=vpc}
C {lab_pin.sym} 380 900 0 0 {name=l76 lab=vpc}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l78 lab=vdd}
T {trim diode, half a unit} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP31 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l79 lab=tb}
C {lab_pin.sym} 780 900 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l82 lab=vdd}
T {follower tail} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP32 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l83 lab=b1}
C {lab_pin.sym} 1180 900 0 0 {name=l84 lab=out}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=tb}
C {lab_pin.sym} 1220 900 0 0 {name=l86 lab=vdd}
T {follower pair} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MP33 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l87 lab=x}
C {lab_pin.sym} 1580 900 0 0 {name=l88 lab=x}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=tb}
C {lab_pin.sym} 1620 900 0 0 {name=l90 lab=vdd}
T {follower pair} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MN31 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l91 lab=b1}
C {lab_pin.sym} 1980 900 0 0 {name=l92 lab=b1}
C {lab_pin.sym} 2020 930 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l94 lab=vss}
T {follower mirror} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN32 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l95 lab=x}
C {lab_pin.sym} -20 1200 0 0 {name=l96 lab=b1}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l98 lab=vss}
T {follower mirror} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l99 lab=x}
C {lab_pin.sym} 400 1230 0 0 {name=l100 lab=vss}
T {holds the dump node during a pulse} 460 1140 0 0 0.2 0.2 {}
