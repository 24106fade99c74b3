v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vernier lead flag} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=set}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=rst}
C {opin.sym} -400 -320 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {The set stack has its foot on rb, so the clear cuts the set off instead of fighting it
and reset wins at every corner. xb floats high between a clear and the next set.} -400 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=rb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {strong, ends the clear before the next slow edge} 45 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=XN1 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=rb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {Weak and long, so the clear follows the sampler's decision.} 45 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=XP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=rb}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=xb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {clear} 445 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=XN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=xb}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=set}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=xs}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {Set, sized with lead_gate. The set path is about 25 ps slower} 445 190 0 0 0.2 0.2 {}
T {than the gate, which cancels the sampler's late sampling instant.} 445 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=XN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=xb}
C {lab_pin.sym} 780 200 0 0 {name=l18 lab=q}
C {lab_pin.sym} 820 230 0 0 {name=l19 lab=xs}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=vss}
T {keeps xb low after the slow pulse} 845 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=XN5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l21 lab=xs}
C {lab_pin.sym} 580 400 0 0 {name=l22 lab=rb}
C {lab_pin.sym} 620 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l24 lab=vss}
T {foot, off while clearing, twice XN2} 645 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=XP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=q}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
T {wide, sharp rising q into the sampler} 1245 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=XN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=q}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {narrow, light load on xb, q falls a lap early} 1245 220 0 0 0.2 0.2 {}
