v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring tap buffer} -400 -420 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {opin.sym} -400 -260 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {resets the output within the phase pulse. At 0.5 um the output stopped at 0.4 V between pulses at ss_hot} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=ab}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=vss}
T {skewed for the rising edge of the ring node} 45 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=P2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ab}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {drives about 20 fF of taps} 445 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=N2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l13 lab=y}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=ab}
C {lab_pin.sym} 420 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l16 lab=vss}
