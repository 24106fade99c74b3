v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse ring element} -500 -560 0 0 0.5 0.5 {}
T {b is active high: a pulse on b pulls m low through the injection NMOS and yk. Tie b to vss where it is unused.} -500 -500 0 0 0.25 0.25 {}
T {rst drives the reset NMOS directly, so t_r is the fall of y alone. A two-inverter delay in front of it made the reset 150 ps long at ss_hot.} -500 -470 0 0 0.25 0.25 {}
T {band1 and band0 are static levels, vdd or vss. Band 3 connects all three 121 fF units to t.} -500 -440 0 0 0.25 0.25 {}
C {ipin.sym} -500 -340 0 0 {name=p1 lab=a}
C {ipin.sym} -500 -300 0 0 {name=p2 lab=b}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=rst}
C {ipin.sym} -500 -220 0 0 {name=p4 lab=clr}
C {opin.sym} -500 -180 0 0 {name=p5 lab=y}
C {ipin.sym} -500 -140 0 0 {name=p6 lab=vctrl}
C {ipin.sym} -500 -100 0 0 {name=p7 lab=band1}
C {ipin.sym} -500 -60 0 0 {name=p8 lab=band0}
C {iopin.sym} -500 -20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -500 20 0 0 {name=p10 lab=vss}
T {mux, a or b in series with yk} -20 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=Pk l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -250 0 0 {name=l2 lab=yk}
C {lab_pin.sym} 220 -220 0 0 {name=l3 lab=m}
C {lab_pin.sym} 220 -250 0 0 {name=l4 lab=vdd}
T {restores m once y is set. Narrower ones left m at 0.1 V when the reset came at ss_hot, and the output PMOS then held y up against it.} 250 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Na l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=m}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=s}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {timed input next to m, 3.5 um sets the untuned fall} 50 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Nb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l9 lab=m}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=b}
C {lab_pin.sym} 220 130 0 0 {name=l11 lab=s}
C {lab_pin.sym} 220 100 0 0 {name=l12 lab=vss}
T {injection, small for its drain on m} 250 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Nk l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l13 lab=s}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=yk}
C {lab_pin.sym} 20 280 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l16 lab=vss}
T {opens the stack once y is set} 50 250 0 0 0.2 0.2 {}
T {tuning on m} 580 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=Mt l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l17 lab=t}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=vctrl}
C {lab_pin.sym} 620 130 0 0 {name=l19 lab=m}
C {lab_pin.sym} 620 100 0 0 {name=l20 lab=vdd}
T {analog switch, eight 1.5 um fingers with m on the inner drains. Its saturation current against the stack sets the tuning, and 14 um already took ss_hot to 96 ps.} 650 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=Pre l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l22 lab=a}
C {lab_pin.sym} 620 -220 0 0 {name=l23 lab=m}
C {lab_pin.sym} 620 -250 0 0 {name=l24 lab=vdd}
T {holds m at vdd while a is low, so that a cleared ring has one operating point. Without it m floated at vctrl near vdd, and the cleared ring settled with every y near 0.57 V at ss_hot and never started. At 1.5 um its fight with the stack cost 8 ps at ss_hot.} 650 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -250 0 0 {name=Pr l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -280 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 830 -250 0 0 {name=l26 lab=ykd}
C {lab_pin.sym} 870 -220 0 0 {name=l27 lab=t}
C {lab_pin.sym} 870 -250 0 0 {name=l28 lab=vdd}
T {recharges t while y is high, gated from yk through two inverters so that its gate does not slow yk. At 12 um the first pass in band 3 at tt was 4.5% slower than the tenth, at 16 um 1.6% faster, because its gate kicks t above vdd when it turns off.} 900 -200 0 0 0.2 0.2 {}
T {band bank on t} 830 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 850 300 0 0 {name=Cb0 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 850 270 0 0 {name=l29 lab=t}
C {lab_pin.sym} 850 330 0 0 {name=l30 lab=c0}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 450 0 0 {name=S0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 420 0 0 {name=l31 lab=c0}
C {lab_pin.sym} 830 450 0 0 {name=l32 lab=band0}
C {lab_pin.sym} 870 480 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 870 450 0 0 {name=l34 lab=vss}
T {bottom-plate switch, 2 um left c1 at -0.15 V while band 3 discharged} 900 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=Cb1a model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l35 lab=t}
C {lab_pin.sym} 1100 330 0 0 {name=l36 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 1250 300 0 0 {name=Cb1b model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 270 0 0 {name=l37 lab=t}
C {lab_pin.sym} 1250 330 0 0 {name=l38 lab=c1}
T {separate units, one mismatch draw each} 1100 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=S1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 420 0 0 {name=l39 lab=c1}
C {lab_pin.sym} 1080 450 0 0 {name=l40 lab=band1}
C {lab_pin.sym} 1120 480 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1120 450 0 0 {name=l42 lab=vss}
T {twice S0 for twice the capacitance} 1150 480 0 0 0.2 0.2 {}
T {latch on y} 1430 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -250 0 0 {name=Po l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -280 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1430 -250 0 0 {name=l44 lab=m}
C {lab_pin.sym} 1470 -220 0 0 {name=l45 lab=y}
C {lab_pin.sym} 1470 -250 0 0 {name=l46 lab=vdd}
T {sets y, second skewed stage} 1500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 100 0 0 {name=Nr l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 70 0 0 {name=l47 lab=y}
C {lab_pin.sym} 1430 100 0 0 {name=l48 lab=rst}
C {lab_pin.sym} 1470 130 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1470 100 0 0 {name=l50 lab=vss}
T {reset, t_r 31 ps at ff_cold, 52 at tt and 80 at ss_hot} 1500 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=Nc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l51 lab=y}
C {lab_pin.sym} 1680 100 0 0 {name=l52 lab=clr}
C {lab_pin.sym} 1720 130 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l54 lab=vss}
T {clear, holds a stopped ring and wins against the keeper} 1750 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -250 0 0 {name=Pi l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -280 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1930 -250 0 0 {name=l56 lab=y}
C {lab_pin.sym} 1970 -220 0 0 {name=l57 lab=yk}
C {lab_pin.sym} 1970 -250 0 0 {name=l58 lab=vdd}
T {yk must re-arm the stack within one element after the reset at ss_hot} 2000 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 100 0 0 {name=Ni l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 70 0 0 {name=l59 lab=yk}
C {lab_pin.sym} 1930 100 0 0 {name=l60 lab=y}
C {lab_pin.sym} 1970 130 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1970 100 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=Ph l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2180 -250 0 0 {name=l64 lab=yk}
C {lab_pin.sym} 2220 -220 0 0 {name=l65 lab=y}
C {lab_pin.sym} 2220 -250 0 0 {name=l66 lab=vdd}
T {keeper, weak so that the reset is not slowed} 2250 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=Nh l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l67 lab=y}
C {lab_pin.sym} 2180 100 0 0 {name=l68 lab=yk}
C {lab_pin.sym} 2220 130 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2220 100 0 0 {name=l70 lab=vss}
T {finishes the fall of y after the reset ends} 2250 130 0 0 0.2 0.2 {}
T {precharge gate} 2430 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -250 0 0 {name=Pb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -280 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2430 -250 0 0 {name=l72 lab=yk}
C {lab_pin.sym} 2470 -220 0 0 {name=l73 lab=yb}
C {lab_pin.sym} 2470 -250 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 100 0 0 {name=Nb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 70 0 0 {name=l75 lab=yb}
C {lab_pin.sym} 2430 100 0 0 {name=l76 lab=yk}
C {lab_pin.sym} 2470 130 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2470 100 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -250 0 0 {name=Pd l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -280 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2680 -250 0 0 {name=l80 lab=yb}
C {lab_pin.sym} 2720 -220 0 0 {name=l81 lab=ykd}
C {lab_pin.sym} 2720 -250 0 0 {name=l82 lab=vdd}
T {fast on the falling edge of ykd. With 1 um and 2.5 um stages ykd fell 85 ps after yk at tt, and t was 12% short of vdd at the next pass} 2750 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=Nd l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 0 {name=l83 lab=ykd}
C {lab_pin.sym} 2680 100 0 0 {name=l84 lab=yb}
C {lab_pin.sym} 2720 130 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2720 100 0 0 {name=l86 lab=vss}
