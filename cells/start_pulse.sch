v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring start pulse} -400 -420 0 0 0.5 0.5 {}
T {y rises for about 100 ps at tt after a rises, and a may then stay high. It drives the active-high b of one element.} -400 -370 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {opin.sym} -400 -260 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
T {delayed inverse of a} -20 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Pd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ad}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {re-arms fast} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Nd l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=ad}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=vss}
T {weak, sets the pulse width. A 0.4 um length made a 250 ps pulse at ss_hot, which outlived the element's set and fired it again.} 45 345 0 0 0.2 0.2 {}
T {NAND of a and ad} 380 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Pa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=yn}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {ends the pulse, no hurry} 445 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Pb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=ad}
C {lab_pin.sym} 720 30 0 0 {name=l15 lab=yn}
C {lab_pin.sym} 720 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Na l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=yn}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=a}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=s}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=vss}
T {pulls yn down before ad falls. At 1 um yn stopped at 0.46 V at ss_hot.} 445 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=Nb l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l21 lab=s}
C {lab_pin.sym} 680 300 0 0 {name=l22 lab=ad}
C {lab_pin.sym} 720 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l24 lab=vss}
T {output, active high} 980 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Po l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=yn}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=y}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=vdd}
T {drives the injection gate of one element} 1045 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=No l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l29 lab=y}
C {lab_pin.sym} 980 300 0 0 {name=l30 lab=yn}
C {lab_pin.sym} 1020 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l32 lab=vss}
