v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=stop}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=open}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=reopen}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=rn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=stop_s}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {Written by cells/generate/capture.py from its device table; edit the table and run make schematics.} -400 -480 0 0 0.25 0.25 {}
T {The flip-flop D input is open OR its own output, so an accepted STOP holds until reopen or rn.} -400 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset polarity} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=rnb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset polarity} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=rnb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=rn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset on rn low or reopen, stacked PMOS widened} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=rnb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=n2_p1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset on rn low or reopen, stacked PMOS widened} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=n2_p1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=reopen}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=ffrn}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset on rn low or reopen} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=ffrn}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=rnb}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset on rn low or reopen} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=ffrn}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=reopen}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate polarity} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=open}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=openb}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate polarity} 440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=openb}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=open}
C {lab_pin.sym} 420 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MP4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {open, or already accepted} 840 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 290 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=openb}
C {lab_pin.sym} 820 350 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 820 320 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=MP4b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {open, or already accepted} 1240 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 320 0 0 {name=l38 lab=accb}
C {lab_pin.sym} 1220 350 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 1220 320 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MN4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {open, or already accepted} 1640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 290 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 1580 320 0 0 {name=l42 lab=openb}
C {lab_pin.sym} 1620 350 0 0 {name=l43 lab=n4_s1}
C {lab_pin.sym} 1620 320 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=MN4b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {open, or already accepted} 2040 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 290 0 0 {name=l45 lab=n4_s1}
C {lab_pin.sym} 1980 320 0 0 {name=l46 lab=accb}
C {lab_pin.sym} 2020 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l48 lab=vss}
C {tspc_dff.sym} 0 640 0 0 {name=X1}
T {acceptance flip-flop, clocked by stop} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 640 0 0 {name=l49 lab=gate}
C {lab_pin.sym} -80 660 0 0 {name=l50 lab=stop}
C {lab_pin.sym} -80 680 0 0 {name=l51 lab=ffrn}
C {lab_pin.sym} 80 640 0 0 {name=l52 lab=acc}
C {lab_pin.sym} 80 660 0 0 {name=l53 lab=accb}
C {lab_pin.sym} -80 700 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} -80 720 0 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MP5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper 1} 440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 610 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 380 640 0 0 {name=l57 lab=accb}
C {lab_pin.sym} 420 670 0 0 {name=l58 lab=sa}
C {lab_pin.sym} 420 640 0 0 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MN5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {taper 1} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 610 0 0 {name=l60 lab=sa}
C {lab_pin.sym} 780 640 0 0 {name=l61 lab=accb}
C {lab_pin.sym} 820 670 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 820 640 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MP6 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper 2} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 610 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1180 640 0 0 {name=l65 lab=sa}
C {lab_pin.sym} 1220 670 0 0 {name=l66 lab=sbuf}
C {lab_pin.sym} 1220 640 0 0 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=MN6 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {taper 2} 1640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 610 0 0 {name=l68 lab=sbuf}
C {lab_pin.sym} 1580 640 0 0 {name=l69 lab=sa}
C {lab_pin.sym} 1620 670 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1620 640 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 640 0 0 {name=MP7 l=0.13u w=18.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives four sampler clocks} 2040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 610 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1980 640 0 0 {name=l73 lab=sbuf}
C {lab_pin.sym} 2020 670 0 0 {name=l74 lab=stop_s}
C {lab_pin.sym} 2020 640 0 0 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN7 l=0.13u w=9.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives four sampler clocks} 40 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l76 lab=stop_s}
C {lab_pin.sym} -20 960 0 0 {name=l77 lab=sbuf}
C {lab_pin.sym} 20 990 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l79 lab=vss}
