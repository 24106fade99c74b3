v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STOP gate} -600 -520 0 0 0.5 0.5 {}
T {Ports: reopen and rn are merged into clr, which the control logic asserts at reset, at the end of a range and to reopen the gate after a hit.} -600 -460 0 0 0.25 0.25 {}
T {Acceptance is one evaluation of y on the undelayed STOP with open as its data. open only changes at START and at the end of a range, so no master stage is needed.} -600 -430 0 0 0.25 0.25 {}
T {Once stop_s is high, later STOPs evaluate to the same level and give no new edge, so the samplers keep k until clr.}
T {arm falls with clr and rises only once STOP is low and clr has ended, so a STOP held high across the reopening is not accepted. While arm is low, y is held high.} -600 -400 0 0 0.25 0.25 {}
C {ipin.sym} -580 -340 0 0 {name=p1 lab=stop}
C {ipin.sym} -580 -300 0 0 {name=p2 lab=open}
C {ipin.sym} -580 -260 0 0 {name=p3 lab=clr}
C {opin.sym} -580 -220 0 0 {name=p4 lab=stop_s}
C {iopin.sym} -580 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -580 -140 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=Mp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=stop}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {precharges y while STOP is low} 50 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mn1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=y}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=arm}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mn2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=n0}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=stop}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {wide, the STOP edge is the timed one} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=Mp2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -250 0 0 {name=l14 lab=clr}
C {lab_pin.sym} 320 -220 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 320 -250 0 0 {name=l16 lab=vdd}
T {blocks the set during clr} 350 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=Mp3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 280 -150 0 0 {name=l18 lab=y}
C {lab_pin.sym} 320 -120 0 0 {name=l19 lab=stop_s}
C {lab_pin.sym} 320 -150 0 0 {name=l20 lab=vdd}
T {drives four sampler clocks, the delay cell and 15 fF of wire} 350 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=Mn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l29 lab=stop_s}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=clr}
C {lab_pin.sym} 620 180 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l32 lab=vss}
T {reopens the gate} 650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=Mp6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=l34 lab=stop_s}
C {lab_pin.sym} 920 -120 0 0 {name=l35 lab=sb}
C {lab_pin.sym} 920 -150 0 0 {name=l36 lab=vdd}
T {keeper sense, minimum} 950 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=Mn6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l37 lab=sb}
C {lab_pin.sym} 880 150 0 0 {name=l38 lab=stop_s}
C {lab_pin.sym} 920 180 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=Mp7 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 -150 0 0 {name=l42 lab=sb}
C {lab_pin.sym} 1220 -120 0 0 {name=l43 lab=stop_s}
C {lab_pin.sym} 1220 -150 0 0 {name=l44 lab=vdd}
T {weak keeper, holds an accepted hit through the dead time} 1250 -160 0 0 0.2 0.2 {}
T {re-arm after STOP low} 1500 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=Ma1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 -250 0 0 {name=l46 lab=stop}
C {lab_pin.sym} 1520 -220 0 0 {name=l47 lab=a1}
C {lab_pin.sym} 1520 -250 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=Ma2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l49 lab=a1}
C {lab_pin.sym} 1480 -150 0 0 {name=l50 lab=clr}
C {lab_pin.sym} 1520 -120 0 0 {name=l51 lab=arm}
C {lab_pin.sym} 1520 -150 0 0 {name=l52 lab=vdd}
T {arms within about 100 ps at ss_hot, so a STOP soon after the reopening is accepted} 1550 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=Ma3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l53 lab=arm}
C {lab_pin.sym} 1480 150 0 0 {name=l54 lab=clr}
C {lab_pin.sym} 1520 180 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 150 0 0 {name=l56 lab=vss}
T {wider than the pull-up stack, so that a disarmed arm leaks low while STOP stays high} 1550 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mn0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l57 lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l58 lab=open}
C {lab_pin.sym} 20 330 0 0 {name=l59 lab=n0}
C {lab_pin.sym} 20 300 0 0 {name=l60 lab=vss}
T {as wide as the stack} 50 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=Ma4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 -150 0 0 {name=l62 lab=arm}
C {lab_pin.sym} 1820 -120 0 0 {name=l63 lab=y}
C {lab_pin.sym} 1820 -150 0 0 {name=l64 lab=vdd}
T {holds y high while disarmed, so a y left low by the last hit cannot set stop_s after clr. arm sits next to y, so the stack inside it keeps the same charge however long the gate was shut.} 1850 -110 0 0 0.2 0.2 {}
