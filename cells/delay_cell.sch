v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {opin.sym} -400 -360 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
T {Written by cells/generate/capture.py from its device table; edit the table and run make schematics.} -400 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input stage} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=m1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input stage} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=m1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=m1}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=m2}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=m2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=m1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=m2}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=m3}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=m3}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=m2}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MP4 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=m3}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=m4}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MN4 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=m4}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=m3}
C {lab_pin.sym} 420 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MP5 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 840 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 290 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=m4}
C {lab_pin.sym} 820 350 0 0 {name=l35 lab=m5}
C {lab_pin.sym} 820 320 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MN5 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 1240 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=m5}
C {lab_pin.sym} 1180 320 0 0 {name=l38 lab=m4}
C {lab_pin.sym} 1220 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 320 0 0 {name=MP6 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 1640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 290 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 320 0 0 {name=l42 lab=m5}
C {lab_pin.sym} 1620 350 0 0 {name=l43 lab=m6}
C {lab_pin.sym} 1620 320 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=MN6 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 2040 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 290 0 0 {name=l45 lab=m6}
C {lab_pin.sym} 1980 320 0 0 {name=l46 lab=m5}
C {lab_pin.sym} 2020 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP7 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=m6}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=m7}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MN7 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow stage, short enough to pass a 200 ps pulse} 440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 610 0 0 {name=l53 lab=m7}
C {lab_pin.sym} 380 640 0 0 {name=l54 lab=m6}
C {lab_pin.sym} 420 670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 640 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MP8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output drive} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 610 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 640 0 0 {name=l58 lab=m7}
C {lab_pin.sym} 820 670 0 0 {name=l59 lab=y}
C {lab_pin.sym} 820 640 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MN8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output drive} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 610 0 0 {name=l61 lab=y}
C {lab_pin.sym} 1180 640 0 0 {name=l62 lab=m7}
C {lab_pin.sym} 1220 670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l64 lab=vss}
