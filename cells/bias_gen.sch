v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference with start-up} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {opin.sym} -400 -360 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=vbcn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=vbcp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vref}
C {opin.sym} -400 -180 0 0 {name=p9 lab=vmid}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {unit NMOS diode, 10 uA} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=nr}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {four units, sets the beta-multiplier ratio} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=43u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {sets the reference current} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
T {unit PMOS mirror} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
T {unit PMOS diode} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=vbcn}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vdd}
T {feeds the NMOS cascode bias} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN3 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=vbcn}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=vbcn}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
T {sets the OTA cascodes one overdrive above the mirror} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=vbcp}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
T {feeds the PMOS cascode bias} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP4 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=vbcp}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=vbcp}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=vdd}
T {sets vbcp for the wide output cascodes} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=en}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vss}
T {enable inverter} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l39 lab=enb}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=en}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=vdd}
T {enable inverter} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 1980 300 0 0 {name=l44 lab=en}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=vdd}
T {holds the PMOS gates off while disabled} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
T {holds the NMOS gates off while disabled} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP7 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l51 lab=st}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=vdd}
T {weak start-up pull-up, well under MN7's pull once vbn is up, so st sits near vss and MN9 is off} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l59 lab=st}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 1220 630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l62 lab=vss}
T {clears st once the core runs, a long device like MN1 so that it conducts well at the running vbn} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l63 lab=st}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1620 630 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l66 lab=vss}
T {no start-up while disabled} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l67 lab=vbp}
C {lab_pin.sym} 1980 600 0 0 {name=l68 lab=st}
C {lab_pin.sym} 2020 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l70 lab=vss}
T {start-up kick into the PMOS gates} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=R2 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 0 930 0 0 {name=l72 lab=vref}
T {reference divider, about 10 uA} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 900 0 0 {name=R3 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l73 lab=vref}
C {lab_pin.sym} 400 930 0 0 {name=l74 lab=vss}
T {reference divider, about 10 uA} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l75 lab=vref}
C {lab_pin.sym} 800 930 0 0 {name=l76 lab=vss}
T {filters the divider} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R4 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 0 1230 0 0 {name=l78 lab=vmid}
T {hold-voltage divider, apart from vref so the hold switch cannot pull the OTA's input} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1200 0 0 {name=R5 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l79 lab=vmid}
C {lab_pin.sym} 400 1230 0 0 {name=l80 lab=vss}
T {as R4} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l81 lab=vmid}
C {lab_pin.sym} 800 1230 0 0 {name=l82 lab=vss}
T {holds vmid while the hold switch settles vctrl} 860 1140 0 0 0.2 0.2 {}
