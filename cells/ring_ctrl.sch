v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START latch} -600 -520 0 0 0.5 0.5 {}
T {Ports: gate_open is gone and clr is added. sel is the open level of the STOP gate, and clr clears every coarse element while the ring is stopped.} -600 -460 0 0 0.25 0.25 {}
T {pre is precharged only while START is low, so a START that is still high when rn rises does not set the latch.} -600 -430 0 0 0.25 0.25 {}
C {ipin.sym} -580 -360 0 0 {name=p1 lab=start}
C {ipin.sym} -580 -320 0 0 {name=p2 lab=rn}
C {opin.sym} -580 -280 0 0 {name=p3 lab=sel}
C {opin.sym} -580 -240 0 0 {name=p4 lab=clr}
C {iopin.sym} -580 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -580 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -150 0 0 {name=Mp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -150 0 0 {name=l2 lab=rn}
C {lab_pin.sym} -280 -120 0 0 {name=l3 lab=rnb}
C {lab_pin.sym} -280 -150 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=Mn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 120 0 0 {name=l5 lab=rnb}
C {lab_pin.sym} -320 150 0 0 {name=l6 lab=rn}
C {lab_pin.sym} -280 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 150 0 0 {name=l8 lab=vss}
T {reset inverter, minimum} -250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=Mp3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=rnb}
C {lab_pin.sym} 20 -220 0 0 {name=l11 lab=pa}
C {lab_pin.sym} 20 -250 0 0 {name=l12 lab=vdd}
T {blocks the precharge in reset} 50 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=Mp2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l13 lab=pa}
C {lab_pin.sym} -20 -150 0 0 {name=l14 lab=start}
C {lab_pin.sym} 20 -120 0 0 {name=l15 lab=pre}
C {lab_pin.sym} 20 -150 0 0 {name=l16 lab=vdd}
T {arms pre while START is low} 50 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=Mn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l17 lab=pre}
C {lab_pin.sym} -20 150 0 0 {name=l18 lab=rnb}
C {lab_pin.sym} 20 180 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l20 lab=vss}
T {disarms pre in reset} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=Mp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 280 -150 0 0 {name=l22 lab=pre}
C {lab_pin.sym} 320 -120 0 0 {name=l23 lab=qn}
C {lab_pin.sym} 320 -150 0 0 {name=l24 lab=vdd}
T {resets qn through pre} 350 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=Mn4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l25 lab=qn}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=pre}
C {lab_pin.sym} 320 130 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 320 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mn5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=start}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
T {sets on the START edge, sized to win over the keeper} 350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=Mp6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 -150 0 0 {name=l34 lab=qn}
C {lab_pin.sym} 620 -120 0 0 {name=l35 lab=sel}
C {lab_pin.sym} 620 -150 0 0 {name=l36 lab=vdd}
T {drives start_pulse, element 1 and the STOP gate} 650 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=Mn6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l37 lab=sel}
C {lab_pin.sym} 580 150 0 0 {name=l38 lab=qn}
C {lab_pin.sym} 620 180 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=Mp7 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=l42 lab=sel}
C {lab_pin.sym} 920 -120 0 0 {name=l43 lab=qn}
C {lab_pin.sym} 920 -150 0 0 {name=l44 lab=vdd}
T {weak keeper, qn is held for a whole range} 950 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=Mn7 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l45 lab=qn}
C {lab_pin.sym} 880 150 0 0 {name=l46 lab=sel}
C {lab_pin.sym} 920 180 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=Mp8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 -150 0 0 {name=l50 lab=sel}
C {lab_pin.sym} 1220 -120 0 0 {name=l51 lab=clr}
C {lab_pin.sym} 1220 -150 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=Mn8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l53 lab=clr}
C {lab_pin.sym} 1180 150 0 0 {name=l54 lab=sel}
C {lab_pin.sym} 1220 180 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l56 lab=vss}
T {fast fall, clr must release before the injection pulse} 1250 190 0 0 0.2 0.2 {}
