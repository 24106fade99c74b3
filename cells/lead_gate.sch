v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lead sampler clock gate} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {opin.sym} -400 -360 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
T {Two stages like the set path of lead_flag, so every stage keeps the same offset.} -400 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {Wide, so y falls early enough for the sampler's precharge.} 45 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=XN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=ab}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {sets the clock edge, with lead_flag XN2} 45 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=XP2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ab}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {drives the 8 um tail and the precharge} 445 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=XN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=y}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=ab}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {ends the clock with the tap} 445 220 0 0 0.2 0.2 {}
