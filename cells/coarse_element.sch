v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse ring element} -500 -520 0 0 0.5 0.5 {}
T {b is active low: the start pulse fires the injection PMOS on y. Tie b to vdd where it is unused.} -500 -460 0 0 0.25 0.25 {}
T {rst drives the reset NMOS directly. A two-inverter delay in front of it lengthened both reset edges to 80 to 90 ps, and the element then missed its next set.} -500 -430 0 0 0.25 0.25 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=b}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=sel}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=rst}
C {ipin.sym} -500 -140 0 0 {name=p5 lab=clr}
C {opin.sym} -500 -100 0 0 {name=p6 lab=y}
C {ipin.sym} -500 -60 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -500 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -500 20 0 0 {name=p9 lab=vss}
T {loop mux, NAND of a, sel and yk} -20 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=Mpa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=m}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=vdd}
T {holds m between pulses} -20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=Mps l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -250 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 220 -220 0 0 {name=l7 lab=m}
C {lab_pin.sym} 220 -250 0 0 {name=l8 lab=vdd}
T {minimum, static input} 180 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=Mpk l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l10 lab=yk}
C {lab_pin.sym} 420 -220 0 0 {name=l11 lab=m}
C {lab_pin.sym} 420 -250 0 0 {name=l12 lab=vdd}
T {restores m once y is set, kept small for the drain load on m} 380 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mna l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=m}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=a}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=s1}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
T {timed input next to m, the 3 um stack sets the untuned fall} 250 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=Mns l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 180 250 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 220 280 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 220 250 0 0 {name=l20 lab=vss}
T {loop enable, as wide as the stack} 250 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mnk l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=yk}
C {lab_pin.sym} 220 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l24 lab=vss}
T {opens the stack once y is set} 250 400 0 0 0.2 0.2 {}
T {tuning on m} 630 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=Mt l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l25 lab=t}
C {lab_pin.sym} 680 100 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 720 130 0 0 {name=l27 lab=m}
C {lab_pin.sym} 720 100 0 0 {name=l28 lab=vdd}
T {four 2.5 um fingers. Wider ones add off capacitance to m, and the line then loses pulses at vctrl = 0.3 V.} 750 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=Ct model=cap_cmim w=2u l=2u m=8 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l29 lab=t}
C {lab_pin.sym} 700 330 0 0 {name=l30 lab=vss}
T {eight 6 fF units, small enough that the line keeps every pulse at vctrl = 0.3 V. The slow element has nine.} 750 300 0 0 0.2 0.2 {}
T {latch on y} 1030 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=Mop l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1080 -250 0 0 {name=l32 lab=m}
C {lab_pin.sym} 1120 -220 0 0 {name=l33 lab=y}
C {lab_pin.sym} 1120 -250 0 0 {name=l34 lab=vdd}
T {sets y, second skewed stage} 1080 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -250 0 0 {name=Minj l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -280 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1330 -250 0 0 {name=l36 lab=b}
C {lab_pin.sym} 1370 -220 0 0 {name=l37 lab=y}
C {lab_pin.sym} 1370 -250 0 0 {name=l38 lab=vdd}
T {injection, lifts y past the yk trip within the start pulse} 1330 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=Mr l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l39 lab=y}
C {lab_pin.sym} 1080 100 0 0 {name=l40 lab=rst}
C {lab_pin.sym} 1120 130 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l42 lab=vss}
T {reset, t_r about 50 ps at tt and 32 ps at ff_cold, where 30 ps is the least} 1080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 100 0 0 {name=Mclr l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 70 0 0 {name=l43 lab=y}
C {lab_pin.sym} 1330 100 0 0 {name=l44 lab=clr}
C {lab_pin.sym} 1370 130 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1370 100 0 0 {name=l46 lab=vss}
T {clear, only while stopped} 1330 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -250 0 0 {name=Pi l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -280 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1630 -250 0 0 {name=l48 lab=y}
C {lab_pin.sym} 1670 -220 0 0 {name=l49 lab=yk}
C {lab_pin.sym} 1670 -250 0 0 {name=l50 lab=vdd}
T {yk, wide enough to rise well inside the idle time under the gates of Mnk, Mpk and Mpre} 1630 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 100 0 0 {name=Ni l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 70 0 0 {name=l51 lab=yk}
C {lab_pin.sym} 1630 100 0 0 {name=l52 lab=y}
C {lab_pin.sym} 1670 130 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1670 100 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -250 0 0 {name=Pk l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1880 -250 0 0 {name=l56 lab=yk}
C {lab_pin.sym} 1920 -220 0 0 {name=l57 lab=y}
C {lab_pin.sym} 1920 -250 0 0 {name=l58 lab=vdd}
T {keeper, finishes an injected edge} 1880 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=Nk l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l59 lab=y}
C {lab_pin.sym} 1880 100 0 0 {name=l60 lab=yk}
C {lab_pin.sym} 1920 130 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=l62 lab=vss}
T {weak, loses to the set} 1880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=Mpre l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 680 -250 0 0 {name=l64 lab=a}
C {lab_pin.sym} 720 -220 0 0 {name=l65 lab=t}
C {lab_pin.sym} 720 -250 0 0 {name=l66 lab=vdd}
T {precharges t from vdd while a is low and turns off as m starts to fall. Recharging through Mt left the first pass after idle 63% slower, and a precharge only while y was high still left it 10% slower in the ring.} 750 -200 0 0 0.2 0.2 {}
