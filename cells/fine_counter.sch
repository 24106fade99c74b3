v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine lap counter} -400 -1000 0 0 0.5 0.5 {}
C {ipin.sym} -400 -860 0 0 {name=p1 lab=f1}
C {ipin.sym} -400 -820 0 0 {name=p2 lab=f2}
C {ipin.sym} -400 -780 0 0 {name=p3 lab=f3}
C {ipin.sym} -400 -740 0 0 {name=p4 lab=f4}
C {ipin.sym} -400 -700 0 0 {name=p5 lab=lead1}
C {ipin.sym} -400 -660 0 0 {name=p6 lab=lead2}
C {ipin.sym} -400 -620 0 0 {name=p7 lab=lead3}
C {ipin.sym} -400 -580 0 0 {name=p8 lab=lead4}
C {ipin.sym} -400 -540 0 0 {name=p9 lab=clr}
C {opin.sym} -200 -860 0 0 {name=p10 lab=laps0}
C {opin.sym} -200 -820 0 0 {name=p11 lab=laps1}
C {opin.sym} -200 -780 0 0 {name=p12 lab=laps2}
C {opin.sym} -200 -740 0 0 {name=p13 lab=pat1}
C {opin.sym} -200 -700 0 0 {name=p14 lab=pat2}
C {opin.sym} -200 -660 0 0 {name=p15 lab=pat3}
C {opin.sym} -200 -620 0 0 {name=p16 lab=halt}
C {opin.sym} -200 -580 0 0 {name=p17 lab=ring_en}
C {opin.sym} -200 -540 0 0 {name=p18 lab=strobe2}
C {iopin.sym} -400 -480 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p20 lab=vss}
T {f1 to f3 are not used.} -400 -400 0 0 0.25 0.25 {}
T {halt is set by the first fall of lead4 after lead4 has been high since clr, so a low lead4 left by the
last conversion is ignored.} 400 -700 0 0 0.25 0.25 {}
T {s0 to s2 count every f4 edge from 111 and stop at 100, the fifth. laps0 follows s0 until halt and laps1
counts its falls, both from 1, so the catch-up lap's own f4 edge leaves laps at the number of leading laps.
laps2 is decoded at laps 00, which is four leading laps. A first lap without lead also reads four.} 2000 -700 0 0 0.25 0.25 {}
T {strobe2 is set when s0 rises with s1 and s2 low (dx and ux high), first at the second f4 edge. ring_en is the
NAND of strobe2 and s2, because s2 rises again only at the fifth edge. Both are static and held until clr.} 8600 -700 0 0 0.25 0.25 {}
T {Each stage reaches its latch through a slow inverter, so stage 1's next decision arrives after run has
fallen. The second inverter of the pair drives pat.} 0 1150 0 0 0.25 0.25 {}
T {clear polarity} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMPCs lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lMPCg lab=clr}
C {lab_pin.sym} 20 30 0 0 {name=lMPCd lab=rn}
C {lab_pin.sym} 20 0 0 0 {name=lMPCb lab=vdd}
T {drives six presets} 45 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=lMNCd lab=rn}
C {lab_pin.sym} -20 300 0 0 {name=lMNCg lab=clr}
C {lab_pin.sym} 20 330 0 0 {name=lMNCs lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=lMNCb lab=vss}
T {half of MPC} 45 240 0 0 0.2 0.2 {}
T {halt} 400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=lMPH1s lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=lMPH1g lab=rn}
C {lab_pin.sym} 420 30 0 0 {name=lMPH1d lab=hy}
C {lab_pin.sym} 420 0 0 0 {name=lMPH1b lab=vdd}
T {clear disarms} 445 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPH4 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lMPH4s lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=lMPH4g lab=halt}
C {lab_pin.sym} 620 30 0 0 {name=lMPH4d lab=hy}
C {lab_pin.sym} 620 0 0 0 {name=lMPH4b lab=vdd}
T {weak, holds hy through idle} 645 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=lMNH1d lab=hy}
C {lab_pin.sym} 380 300 0 0 {name=lMNH1g lab=lead4}
C {lab_pin.sym} 420 330 0 0 {name=lMNH1s lab=hs}
C {lab_pin.sym} 420 300 0 0 {name=lMNH1b lab=vss}
T {a high lead4 arms} 445 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=lMNH2d lab=hs}
C {lab_pin.sym} 380 600 0 0 {name=lMNH2g lab=rn}
C {lab_pin.sym} 420 630 0 0 {name=lMNH2s lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=lMNH2b lab=vss}
T {open in clear} 445 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNH4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=lMNH4d lab=hy}
C {lab_pin.sym} 580 300 0 0 {name=lMNH4g lab=halt}
C {lab_pin.sym} 620 330 0 0 {name=lMNH4s lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=lMNH4b lab=vss}
T {weak keeper, holds hy low once halted; the clear (MPH1) overrides it} 645 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPH2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=lMPH2s lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=lMPH2g lab=hy}
C {lab_pin.sym} 1020 -270 0 0 {name=lMPH2d lab=hp}
C {lab_pin.sym} 1020 -300 0 0 {name=lMPH2b lab=vdd}
T {stack of two, sets halt on the fall} 1045 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPH3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=lMPH3s lab=hp}
C {lab_pin.sym} 980 0 0 0 {name=lMPH3g lab=lead4}
C {lab_pin.sym} 1020 30 0 0 {name=lMPH3d lab=halt}
C {lab_pin.sym} 1020 0 0 0 {name=lMPH3b lab=vdd}
T {as MPH2} 1045 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNH3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=lMNH3d lab=halt}
C {lab_pin.sym} 980 300 0 0 {name=lMNH3g lab=hy}
C {lab_pin.sym} 1020 330 0 0 {name=lMNH3s lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=lMNH3b lab=vss}
T {halt low until armed} 1045 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNH5 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=lMNH5d lab=halt}
C {lab_pin.sym} 1180 300 0 0 {name=lMNH5g lab=run}
C {lab_pin.sym} 1220 330 0 0 {name=lMNH5s lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=lMNH5b lab=vss}
T {weak, holds halt low while armed} 1245 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=lMPRs lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=lMPRg lab=halt}
C {lab_pin.sym} 1620 30 0 0 {name=lMPRd lab=run}
C {lab_pin.sym} 1620 0 0 0 {name=lMPRb lab=vdd}
T {run, closes the latches} 1645 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNR l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=lMNRd lab=run}
C {lab_pin.sym} 1580 300 0 0 {name=lMNRg lab=halt}
C {lab_pin.sym} 1620 330 0 0 {name=lMNRs lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=lMNRb lab=vss}
T {fast fall, freezes the count} 1645 240 0 0 0.2 0.2 {}
T {s0, rising f4} 2000 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MPS1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=lMPS1s lab=vdd}
C {lab_pin.sym} 1980 -300 0 0 {name=lMPS1g lab=s0}
C {lab_pin.sym} 2020 -270 0 0 {name=lMPS1d lab=sa}
C {lab_pin.sym} 2020 -300 0 0 {name=lMPS1b lab=vdd}
T {stack of two, sx within the low phase} 2045 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPS2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=lMPS2s lab=sa}
C {lab_pin.sym} 1980 0 0 0 {name=lMPS2g lab=f4}
C {lab_pin.sym} 2020 30 0 0 {name=lMPS2d lab=sx}
C {lab_pin.sym} 2020 0 0 0 {name=lMPS2b lab=vdd}
T {as MPS1} 2045 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=lMNS3d lab=sx}
C {lab_pin.sym} 1980 300 0 0 {name=lMNS3g lab=s0}
C {lab_pin.sym} 2020 330 0 0 {name=lMNS3s lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=lMNS3b lab=vss}
T {single device} 2045 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPS4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=lMPS4s lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=lMPS4g lab=f4}
C {lab_pin.sym} 2420 30 0 0 {name=lMPS4d lab=sy}
C {lab_pin.sym} 2420 0 0 0 {name=lMPS4b lab=vdd}
T {precharge of sy} 2445 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MPS13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=lMPS13s lab=vdd}
C {lab_pin.sym} 2380 -300 0 0 {name=lMPS13g lab=s0}
C {lab_pin.sym} 2420 -270 0 0 {name=lMPS13d lab=sy}
C {lab_pin.sym} 2420 -300 0 0 {name=lMPS13b lab=vdd}
T {holds sy while a heavy s0 falls} 2445 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MNS5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=lMNS5d lab=sy}
C {lab_pin.sym} 2380 300 0 0 {name=lMNS5g lab=sx}
C {lab_pin.sym} 2420 330 0 0 {name=lMNS5s lab=sf}
C {lab_pin.sym} 2420 300 0 0 {name=lMNS5b lab=vss}
T {sy falls first} 2445 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MNS6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=lMNS6d lab=sf}
C {lab_pin.sym} 2580 600 0 0 {name=lMNS6g lab=f4}
C {lab_pin.sym} 2620 630 0 0 {name=lMNS6s lab=sg}
C {lab_pin.sym} 2620 600 0 0 {name=lMNS6b lab=vss}
T {shared foot} 2645 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 900 0 0 {name=MNS9 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 0 {name=lMNS9d lab=sg}
C {lab_pin.sym} 2580 900 0 0 {name=lMNS9g lab=ring_en}
C {lab_pin.sym} 2620 930 0 0 {name=lMNS9s lab=vss}
C {lab_pin.sym} 2620 900 0 0 {name=lMNS9b lab=vss}
T {stops the count with the rings} 2645 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MPS10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=lMPS10s lab=vdd}
C {lab_pin.sym} 2780 -300 0 0 {name=lMPS10g lab=rn}
C {lab_pin.sym} 2820 -270 0 0 {name=lMPS10d lab=s0}
C {lab_pin.sym} 2820 -300 0 0 {name=lMPS10b lab=vdd}
T {preset, f4 is low in clear} 2845 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MPS11 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=lMPS11s lab=vdd}
C {lab_pin.sym} 2980 -300 0 0 {name=lMPS11g lab=sx}
C {lab_pin.sym} 3020 -270 0 0 {name=lMPS11d lab=s0}
C {lab_pin.sym} 3020 -300 0 0 {name=lMPS11b lab=vdd}
T {weak, holds the preset through idle} 3045 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPS7 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=lMPS7s lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=lMPS7g lab=sy}
C {lab_pin.sym} 2820 30 0 0 {name=lMPS7d lab=s0}
C {lab_pin.sym} 2820 0 0 0 {name=lMPS7b lab=vdd}
T {drives s1, laps0 and strobe2} 2845 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNS8 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=lMNS8d lab=s0}
C {lab_pin.sym} 2780 300 0 0 {name=lMNS8g lab=sy}
C {lab_pin.sym} 2820 330 0 0 {name=lMNS8s lab=sf3}
C {lab_pin.sym} 2820 300 0 0 {name=lMNS8b lab=vss}
T {stack of two, matches MPS7} 2845 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MNS12 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=lMNS12d lab=sf3}
C {lab_pin.sym} 2780 600 0 0 {name=lMNS12g lab=f4}
C {lab_pin.sym} 2820 630 0 0 {name=lMNS12s lab=sg}
C {lab_pin.sym} 2820 600 0 0 {name=lMNS12b lab=vss}
T {own clocked foot, or a precharged sy leaks into s0} 2845 540 0 0 0.2 0.2 {}
T {s1, falling s0} 3400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MPD3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=lMPD3s lab=vdd}
C {lab_pin.sym} 3380 0 0 0 {name=lMPD3g lab=s1}
C {lab_pin.sym} 3420 30 0 0 {name=lMPD3d lab=dx}
C {lab_pin.sym} 3420 0 0 0 {name=lMPD3b lab=vdd}
T {single device} 3445 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=MND1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 270 0 0 {name=lMND1d lab=dx}
C {lab_pin.sym} 3380 300 0 0 {name=lMND1g lab=s0}
C {lab_pin.sym} 3420 330 0 0 {name=lMND1s lab=dn}
C {lab_pin.sym} 3420 300 0 0 {name=lMND1b lab=vss}
T {stack of two, open while s0 is high} 3445 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 600 0 0 {name=MND2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 0 {name=lMND2d lab=dn}
C {lab_pin.sym} 3380 600 0 0 {name=lMND2g lab=s1}
C {lab_pin.sym} 3420 630 0 0 {name=lMND2s lab=vss}
C {lab_pin.sym} 3420 600 0 0 {name=lMND2b lab=vss}
T {as MND1} 3445 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -300 0 0 {name=MPD6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -330 0 0 {name=lMPD6s lab=vdd}
C {lab_pin.sym} 3780 -300 0 0 {name=lMPD6g lab=s0}
C {lab_pin.sym} 3820 -270 0 0 {name=lMPD6d lab=dh}
C {lab_pin.sym} 3820 -300 0 0 {name=lMPD6b lab=vdd}
T {shared head} 3845 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MPD5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=lMPD5s lab=dh}
C {lab_pin.sym} 3780 0 0 0 {name=lMPD5g lab=dx}
C {lab_pin.sym} 3820 30 0 0 {name=lMPD5d lab=dy}
C {lab_pin.sym} 3820 0 0 0 {name=lMPD5b lab=vdd}
T {dy rises first} 3845 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 300 0 0 {name=MND4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 270 0 0 {name=lMND4d lab=dy}
C {lab_pin.sym} 3780 300 0 0 {name=lMND4g lab=s0}
C {lab_pin.sym} 3820 330 0 0 {name=lMND4s lab=vss}
C {lab_pin.sym} 3820 300 0 0 {name=lMND4b lab=vss}
T {clears dy while s0 is high} 3845 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -300 0 0 {name=MPD9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -330 0 0 {name=lMPD9s lab=vdd}
C {lab_pin.sym} 4180 -300 0 0 {name=lMPD9g lab=rn}
C {lab_pin.sym} 4220 -270 0 0 {name=lMPD9d lab=s1}
C {lab_pin.sym} 4220 -300 0 0 {name=lMPD9b lab=vdd}
T {preset, s0 is high in clear} 4245 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -300 0 0 {name=MPD10 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -330 0 0 {name=lMPD10s lab=vdd}
C {lab_pin.sym} 4380 -300 0 0 {name=lMPD10g lab=dx}
C {lab_pin.sym} 4420 -270 0 0 {name=lMPD10d lab=s1}
C {lab_pin.sym} 4420 -300 0 0 {name=lMPD10b lab=vdd}
T {weak, holds the preset through idle} 4445 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MPD8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=lMPD8s lab=dh3}
C {lab_pin.sym} 4180 0 0 0 {name=lMPD8g lab=dy}
C {lab_pin.sym} 4220 30 0 0 {name=lMPD8d lab=s1}
C {lab_pin.sym} 4220 0 0 0 {name=lMPD8b lab=vdd}
T {stack of two with MPD11} 4245 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -600 0 0 {name=MPD11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -630 0 0 {name=lMPD11s lab=vdd}
C {lab_pin.sym} 3980 -600 0 0 {name=lMPD11g lab=s0}
C {lab_pin.sym} 4020 -570 0 0 {name=lMPD11d lab=dh3}
C {lab_pin.sym} 4020 -600 0 0 {name=lMPD11b lab=vdd}
T {own clocked head, or the cleared dy drains s1} 4045 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 300 0 0 {name=MND7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 0 {name=lMND7d lab=s1}
C {lab_pin.sym} 4180 300 0 0 {name=lMND7g lab=dy}
C {lab_pin.sym} 4220 330 0 0 {name=lMND7s lab=vss}
C {lab_pin.sym} 4220 300 0 0 {name=lMND7b lab=vss}
T {single device} 4245 240 0 0 0.2 0.2 {}
T {s2, falling s1} 4800 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MPU3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=lMPU3s lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=lMPU3g lab=s2}
C {lab_pin.sym} 4820 30 0 0 {name=lMPU3d lab=ux}
C {lab_pin.sym} 4820 0 0 0 {name=lMPU3b lab=vdd}
T {as s1} 4845 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 300 0 0 {name=MNU1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=lMNU1d lab=ux}
C {lab_pin.sym} 4780 300 0 0 {name=lMNU1g lab=s1}
C {lab_pin.sym} 4820 330 0 0 {name=lMNU1s lab=un}
C {lab_pin.sym} 4820 300 0 0 {name=lMNU1b lab=vss}
T {as s1} 4845 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 600 0 0 {name=MNU2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 570 0 0 {name=lMNU2d lab=un}
C {lab_pin.sym} 4780 600 0 0 {name=lMNU2g lab=s2}
C {lab_pin.sym} 4820 630 0 0 {name=lMNU2s lab=vss}
C {lab_pin.sym} 4820 600 0 0 {name=lMNU2b lab=vss}
T {as s1} 4845 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -300 0 0 {name=MPU6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -330 0 0 {name=lMPU6s lab=vdd}
C {lab_pin.sym} 5180 -300 0 0 {name=lMPU6g lab=s1}
C {lab_pin.sym} 5220 -270 0 0 {name=lMPU6d lab=uh}
C {lab_pin.sym} 5220 -300 0 0 {name=lMPU6b lab=vdd}
T {as s1} 5245 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=MPU5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 0 {name=lMPU5s lab=uh}
C {lab_pin.sym} 5180 0 0 0 {name=lMPU5g lab=ux}
C {lab_pin.sym} 5220 30 0 0 {name=lMPU5d lab=uy}
C {lab_pin.sym} 5220 0 0 0 {name=lMPU5b lab=vdd}
T {as s1} 5245 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 300 0 0 {name=MNU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 270 0 0 {name=lMNU4d lab=uy}
C {lab_pin.sym} 5180 300 0 0 {name=lMNU4g lab=s1}
C {lab_pin.sym} 5220 330 0 0 {name=lMNU4s lab=vss}
C {lab_pin.sym} 5220 300 0 0 {name=lMNU4b lab=vss}
T {as s1} 5245 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -300 0 0 {name=MPU9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -330 0 0 {name=lMPU9s lab=vdd}
C {lab_pin.sym} 5580 -300 0 0 {name=lMPU9g lab=rn}
C {lab_pin.sym} 5620 -270 0 0 {name=lMPU9d lab=s2}
C {lab_pin.sym} 5620 -300 0 0 {name=lMPU9b lab=vdd}
T {preset, s1 is high in clear} 5645 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -300 0 0 {name=MPU10 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -330 0 0 {name=lMPU10s lab=vdd}
C {lab_pin.sym} 5780 -300 0 0 {name=lMPU10g lab=ux}
C {lab_pin.sym} 5820 -270 0 0 {name=lMPU10d lab=s2}
C {lab_pin.sym} 5820 -300 0 0 {name=lMPU10b lab=vdd}
T {weak, holds the preset through idle} 5845 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MPU8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 0 {name=lMPU8s lab=uh3}
C {lab_pin.sym} 5580 0 0 0 {name=lMPU8g lab=uy}
C {lab_pin.sym} 5620 30 0 0 {name=lMPU8d lab=s2}
C {lab_pin.sym} 5620 0 0 0 {name=lMPU8b lab=vdd}
T {as s1} 5645 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -600 0 0 {name=MPU11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -630 0 0 {name=lMPU11s lab=vdd}
C {lab_pin.sym} 5380 -600 0 0 {name=lMPU11g lab=s1}
C {lab_pin.sym} 5420 -570 0 0 {name=lMPU11d lab=uh3}
C {lab_pin.sym} 5420 -600 0 0 {name=lMPU11b lab=vdd}
T {as s1} 5445 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 300 0 0 {name=MNU7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 270 0 0 {name=lMNU7d lab=s2}
C {lab_pin.sym} 5580 300 0 0 {name=lMNU7g lab=uy}
C {lab_pin.sym} 5620 330 0 0 {name=lMNU7s lab=vss}
C {lab_pin.sym} 5620 300 0 0 {name=lMNU7b lab=vss}
T {as s1} 5645 240 0 0 0.2 0.2 {}
T {laps} 6200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 0 0 0 {name=MPG l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 0 {name=lMPGs lab=s0}
C {lab_pin.sym} 6180 0 0 0 {name=lMPGg lab=halt}
C {lab_pin.sym} 6220 30 0 0 {name=lMPGd lab=laps0}
C {lab_pin.sym} 6220 0 0 0 {name=lMPGb lab=vdd}
T {laps0 follows s0 until halt} 6245 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 300 0 0 {name=MNG l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 270 0 0 {name=lMNGd lab=laps0}
C {lab_pin.sym} 6180 300 0 0 {name=lMNGg lab=run}
C {lab_pin.sym} 6220 330 0 0 {name=lMNGs lab=s0}
C {lab_pin.sym} 6220 300 0 0 {name=lMNGb lab=vss}
T {as MPG} 6245 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 0 0 0 {name=MPL3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 -30 0 0 {name=lMPL3s lab=vdd}
C {lab_pin.sym} 6580 0 0 0 {name=lMPL3g lab=laps1}
C {lab_pin.sym} 6620 30 0 0 {name=lMPL3d lab=lx}
C {lab_pin.sym} 6620 0 0 0 {name=lMPL3b lab=vdd}
T {as s1} 6645 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 300 0 0 {name=MNL1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 270 0 0 {name=lMNL1d lab=lx}
C {lab_pin.sym} 6580 300 0 0 {name=lMNL1g lab=laps0}
C {lab_pin.sym} 6620 330 0 0 {name=lMNL1s lab=ln}
C {lab_pin.sym} 6620 300 0 0 {name=lMNL1b lab=vss}
T {as s1} 6645 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 600 0 0 {name=MNL2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 570 0 0 {name=lMNL2d lab=ln}
C {lab_pin.sym} 6580 600 0 0 {name=lMNL2g lab=laps1}
C {lab_pin.sym} 6620 630 0 0 {name=lMNL2s lab=vss}
C {lab_pin.sym} 6620 600 0 0 {name=lMNL2b lab=vss}
T {as s1} 6645 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -300 0 0 {name=MPL6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -330 0 0 {name=lMPL6s lab=vdd}
C {lab_pin.sym} 6980 -300 0 0 {name=lMPL6g lab=laps0}
C {lab_pin.sym} 7020 -270 0 0 {name=lMPL6d lab=lh}
C {lab_pin.sym} 7020 -300 0 0 {name=lMPL6b lab=vdd}
T {as s1} 7045 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 0 0 0 {name=MPL5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 0 {name=lMPL5s lab=lh}
C {lab_pin.sym} 6980 0 0 0 {name=lMPL5g lab=lx}
C {lab_pin.sym} 7020 30 0 0 {name=lMPL5d lab=ly}
C {lab_pin.sym} 7020 0 0 0 {name=lMPL5b lab=vdd}
T {as s1} 7045 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 300 0 0 {name=MNL4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 270 0 0 {name=lMNL4d lab=ly}
C {lab_pin.sym} 6980 300 0 0 {name=lMNL4g lab=laps0}
C {lab_pin.sym} 7020 330 0 0 {name=lMNL4s lab=vss}
C {lab_pin.sym} 7020 300 0 0 {name=lMNL4b lab=vss}
T {as s1} 7045 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 -300 0 0 {name=MPL9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 -330 0 0 {name=lMPL9s lab=vdd}
C {lab_pin.sym} 7380 -300 0 0 {name=lMPL9g lab=rn}
C {lab_pin.sym} 7420 -270 0 0 {name=lMPL9d lab=laps1}
C {lab_pin.sym} 7420 -300 0 0 {name=lMPL9b lab=vdd}
T {preset, laps0 is high in clear} 7445 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 -300 0 0 {name=MPL10 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 -330 0 0 {name=lMPL10s lab=vdd}
C {lab_pin.sym} 7580 -300 0 0 {name=lMPL10g lab=lx}
C {lab_pin.sym} 7620 -270 0 0 {name=lMPL10d lab=laps1}
C {lab_pin.sym} 7620 -300 0 0 {name=lMPL10b lab=vdd}
T {weak, holds the preset through idle} 7645 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 0 0 0 {name=MPL8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 -30 0 0 {name=lMPL8s lab=lh3}
C {lab_pin.sym} 7380 0 0 0 {name=lMPL8g lab=ly}
C {lab_pin.sym} 7420 30 0 0 {name=lMPL8d lab=laps1}
C {lab_pin.sym} 7420 0 0 0 {name=lMPL8b lab=vdd}
T {as s1} 7445 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -600 0 0 {name=MPL11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 -630 0 0 {name=lMPL11s lab=vdd}
C {lab_pin.sym} 7180 -600 0 0 {name=lMPL11g lab=laps0}
C {lab_pin.sym} 7220 -570 0 0 {name=lMPL11d lab=lh3}
C {lab_pin.sym} 7220 -600 0 0 {name=lMPL11b lab=vdd}
T {as s1} 7245 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 300 0 0 {name=MNL7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 270 0 0 {name=lMNL7d lab=laps1}
C {lab_pin.sym} 7380 300 0 0 {name=lMNL7g lab=ly}
C {lab_pin.sym} 7420 330 0 0 {name=lMNL7s lab=vss}
C {lab_pin.sym} 7420 300 0 0 {name=lMNL7b lab=vss}
T {as s1} 7445 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 -300 0 0 {name=MPN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 -330 0 0 {name=lMPN1s lab=vdd}
C {lab_pin.sym} 7980 -300 0 0 {name=lMPN1g lab=laps0}
C {lab_pin.sym} 8020 -270 0 0 {name=lMPN1d lab=np}
C {lab_pin.sym} 8020 -300 0 0 {name=lMPN1b lab=vdd}
T {laps2, read only after halt} 8045 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 0 0 0 {name=MPN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 -30 0 0 {name=lMPN2s lab=np}
C {lab_pin.sym} 7980 0 0 0 {name=lMPN2g lab=laps1}
C {lab_pin.sym} 8020 30 0 0 {name=lMPN2d lab=laps2}
C {lab_pin.sym} 8020 0 0 0 {name=lMPN2b lab=vdd}
T {as MPN1} 8045 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 300 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 270 0 0 {name=lMNN1d lab=laps2}
C {lab_pin.sym} 7980 300 0 0 {name=lMNN1g lab=laps0}
C {lab_pin.sym} 8020 330 0 0 {name=lMNN1s lab=vss}
C {lab_pin.sym} 8020 300 0 0 {name=lMNN1b lab=vss}
T {small load on laps0} 8045 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 300 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 270 0 0 {name=lMNN2d lab=laps2}
C {lab_pin.sym} 8180 300 0 0 {name=lMNN2g lab=laps1}
C {lab_pin.sym} 8220 330 0 0 {name=lMNN2s lab=vss}
C {lab_pin.sym} 8220 300 0 0 {name=lMNN2b lab=vss}
T {as MNN1} 8245 240 0 0 0.2 0.2 {}
T {strobe2 and ring_en} 8600 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8600 -300 0 0 {name=MPW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8620 -330 0 0 {name=lMPW1s lab=vdd}
C {lab_pin.sym} 8580 -300 0 0 {name=lMPW1g lab=rn}
C {lab_pin.sym} 8620 -270 0 0 {name=lMPW1d lab=sb}
C {lab_pin.sym} 8620 -300 0 0 {name=lMPW1b lab=vdd}
T {clear, overrides MNW4} 8645 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8800 -300 0 0 {name=MPW2 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8820 -330 0 0 {name=lMPW2s lab=vdd}
C {lab_pin.sym} 8780 -300 0 0 {name=lMPW2g lab=strobe2}
C {lab_pin.sym} 8820 -270 0 0 {name=lMPW2d lab=sb}
C {lab_pin.sym} 8820 -300 0 0 {name=lMPW2b lab=vdd}
T {weak keeper, loses to the set stack} 8845 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8600 300 0 0 {name=MNW1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8620 270 0 0 {name=lMNW1d lab=sb}
C {lab_pin.sym} 8580 300 0 0 {name=lMNW1g lab=s0}
C {lab_pin.sym} 8620 330 0 0 {name=lMNW1s lab=w1}
C {lab_pin.sym} 8620 300 0 0 {name=lMNW1b lab=vss}
T {set stack of three} 8645 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8600 600 0 0 {name=MNW2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8620 570 0 0 {name=lMNW2d lab=w1}
C {lab_pin.sym} 8580 600 0 0 {name=lMNW2g lab=dx}
C {lab_pin.sym} 8620 630 0 0 {name=lMNW2s lab=w2}
C {lab_pin.sym} 8620 600 0 0 {name=lMNW2b lab=vss}
T {as MNW1} 8645 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8600 900 0 0 {name=MNW3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8620 870 0 0 {name=lMNW3d lab=w2}
C {lab_pin.sym} 8580 900 0 0 {name=lMNW3g lab=ux}
C {lab_pin.sym} 8620 930 0 0 {name=lMNW3s lab=vss}
C {lab_pin.sym} 8620 900 0 0 {name=lMNW3b lab=vss}
T {as MNW1} 8645 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8800 300 0 0 {name=MNW4 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8820 270 0 0 {name=lMNW4d lab=sb}
C {lab_pin.sym} 8780 300 0 0 {name=lMNW4g lab=strobe2}
C {lab_pin.sym} 8820 330 0 0 {name=lMNW4s lab=vss}
C {lab_pin.sym} 8820 300 0 0 {name=lMNW4b lab=vss}
T {weak, holds strobe2 until clr} 8845 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9200 0 0 0 {name=MPX l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9220 -30 0 0 {name=lMPXs lab=vdd}
C {lab_pin.sym} 9180 0 0 0 {name=lMPXg lab=sb}
C {lab_pin.sym} 9220 30 0 0 {name=lMPXd lab=strobe2}
C {lab_pin.sym} 9220 0 0 0 {name=lMPXb lab=vdd}
T {clean edge for the logic} 9245 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9200 300 0 0 {name=MNX l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9220 270 0 0 {name=lMNXd lab=strobe2}
C {lab_pin.sym} 9180 300 0 0 {name=lMNXg lab=sb}
C {lab_pin.sym} 9220 330 0 0 {name=lMNXs lab=vss}
C {lab_pin.sym} 9220 300 0 0 {name=lMNXb lab=vss}
T {half of MPX} 9245 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 0 0 0 {name=MPE1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 -30 0 0 {name=lMPE1s lab=vdd}
C {lab_pin.sym} 9580 0 0 0 {name=lMPE1g lab=strobe2}
C {lab_pin.sym} 9620 30 0 0 {name=lMPE1d lab=ring_en}
C {lab_pin.sym} 9620 0 0 0 {name=lMPE1b lab=vdd}
T {drives both loop muxes} 9645 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9800 0 0 0 {name=MPE2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 -30 0 0 {name=lMPE2s lab=vdd}
C {lab_pin.sym} 9780 0 0 0 {name=lMPE2g lab=s2}
C {lab_pin.sym} 9820 30 0 0 {name=lMPE2d lab=ring_en}
C {lab_pin.sym} 9820 0 0 0 {name=lMPE2b lab=vdd}
T {as MPE1} 9845 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 300 0 0 {name=MNE1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 270 0 0 {name=lMNE1d lab=ring_en}
C {lab_pin.sym} 9580 300 0 0 {name=lMNE1g lab=strobe2}
C {lab_pin.sym} 9620 330 0 0 {name=lMNE1s lab=en1}
C {lab_pin.sym} 9620 300 0 0 {name=lMNE1b lab=vss}
T {stack of two} 9645 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 600 0 0 {name=MNE2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 570 0 0 {name=lMNE2d lab=en1}
C {lab_pin.sym} 9580 600 0 0 {name=lMNE2g lab=s2}
C {lab_pin.sym} 9620 630 0 0 {name=lMNE2s lab=vss}
C {lab_pin.sym} 9620 600 0 0 {name=lMNE2b lab=vss}
T {as MNE1} 9645 540 0 0 0.2 0.2 {}
T {pattern of stages 1 to 3} 0 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPA1 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=lMPA1s lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=lMPA1g lab=lead1}
C {lab_pin.sym} 20 1430 0 0 {name=lMPA1d lab=a1}
C {lab_pin.sym} 20 1400 0 0 {name=lMPA1b lab=vdd}
T {long channel, sets the delay} 45 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MNA1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=lMNA1d lab=a1}
C {lab_pin.sym} -20 1700 0 0 {name=lMNA1g lab=lead1}
C {lab_pin.sym} 20 1730 0 0 {name=lMNA1s lab=vss}
C {lab_pin.sym} 20 1700 0 0 {name=lMNA1b lab=vss}
T {as MPA1} 45 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=MNT1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=lMNT1d lab=b1}
C {lab_pin.sym} 380 1700 0 0 {name=lMNT1g lab=run}
C {lab_pin.sym} 420 1730 0 0 {name=lMNT1s lab=a1}
C {lab_pin.sym} 420 1700 0 0 {name=lMNT1b lab=vss}
T {latch, b1 held once run falls} 445 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPT1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=lMPT1s lab=a1}
C {lab_pin.sym} 380 1400 0 0 {name=lMPT1g lab=halt}
C {lab_pin.sym} 420 1430 0 0 {name=lMPT1d lab=b1}
C {lab_pin.sym} 420 1400 0 0 {name=lMPT1b lab=vdd}
T {full high level on b1} 445 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MPO1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=lMPO1s lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=lMPO1g lab=b1}
C {lab_pin.sym} 820 1430 0 0 {name=lMPO1d lab=pat1}
C {lab_pin.sym} 820 1400 0 0 {name=lMPO1b lab=vdd}
T {drives pat1 to the logic} 845 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MNO1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=lMNO1d lab=pat1}
C {lab_pin.sym} 780 1700 0 0 {name=lMNO1g lab=b1}
C {lab_pin.sym} 820 1730 0 0 {name=lMNO1s lab=vss}
C {lab_pin.sym} 820 1700 0 0 {name=lMNO1b lab=vss}
T {as MPO1} 845 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPA2 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=lMPA2s lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=lMPA2g lab=lead2}
C {lab_pin.sym} 1220 1430 0 0 {name=lMPA2d lab=a2}
C {lab_pin.sym} 1220 1400 0 0 {name=lMPA2b lab=vdd}
T {as stage 1} 1245 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=MNA2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=lMNA2d lab=a2}
C {lab_pin.sym} 1180 1700 0 0 {name=lMNA2g lab=lead2}
C {lab_pin.sym} 1220 1730 0 0 {name=lMNA2s lab=vss}
C {lab_pin.sym} 1220 1700 0 0 {name=lMNA2b lab=vss}
T {as stage 1} 1245 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1700 0 0 {name=MNT2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 0 {name=lMNT2d lab=b2}
C {lab_pin.sym} 1580 1700 0 0 {name=lMNT2g lab=run}
C {lab_pin.sym} 1620 1730 0 0 {name=lMNT2s lab=a2}
C {lab_pin.sym} 1620 1700 0 0 {name=lMNT2b lab=vss}
T {as stage 1} 1645 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPT2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=lMPT2s lab=a2}
C {lab_pin.sym} 1580 1400 0 0 {name=lMPT2g lab=halt}
C {lab_pin.sym} 1620 1430 0 0 {name=lMPT2d lab=b2}
C {lab_pin.sym} 1620 1400 0 0 {name=lMPT2b lab=vdd}
T {as stage 1} 1645 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MPO2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=lMPO2s lab=vdd}
C {lab_pin.sym} 1980 1400 0 0 {name=lMPO2g lab=b2}
C {lab_pin.sym} 2020 1430 0 0 {name=lMPO2d lab=pat2}
C {lab_pin.sym} 2020 1400 0 0 {name=lMPO2b lab=vdd}
T {as stage 1} 2045 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1700 0 0 {name=MNO2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 0 {name=lMNO2d lab=pat2}
C {lab_pin.sym} 1980 1700 0 0 {name=lMNO2g lab=b2}
C {lab_pin.sym} 2020 1730 0 0 {name=lMNO2s lab=vss}
C {lab_pin.sym} 2020 1700 0 0 {name=lMNO2b lab=vss}
T {as stage 1} 2045 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=MPA3 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=lMPA3s lab=vdd}
C {lab_pin.sym} 2380 1400 0 0 {name=lMPA3g lab=lead3}
C {lab_pin.sym} 2420 1430 0 0 {name=lMPA3d lab=a3}
C {lab_pin.sym} 2420 1400 0 0 {name=lMPA3b lab=vdd}
T {as stage 1} 2445 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1700 0 0 {name=MNA3 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1670 0 0 {name=lMNA3d lab=a3}
C {lab_pin.sym} 2380 1700 0 0 {name=lMNA3g lab=lead3}
C {lab_pin.sym} 2420 1730 0 0 {name=lMNA3s lab=vss}
C {lab_pin.sym} 2420 1700 0 0 {name=lMNA3b lab=vss}
T {as stage 1} 2445 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1700 0 0 {name=MNT3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1670 0 0 {name=lMNT3d lab=b3}
C {lab_pin.sym} 2780 1700 0 0 {name=lMNT3g lab=run}
C {lab_pin.sym} 2820 1730 0 0 {name=lMNT3s lab=a3}
C {lab_pin.sym} 2820 1700 0 0 {name=lMNT3b lab=vss}
T {as stage 1} 2845 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MPT3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 0 {name=lMPT3s lab=a3}
C {lab_pin.sym} 2780 1400 0 0 {name=lMPT3g lab=halt}
C {lab_pin.sym} 2820 1430 0 0 {name=lMPT3d lab=b3}
C {lab_pin.sym} 2820 1400 0 0 {name=lMPT3b lab=vdd}
T {as stage 1} 2845 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1400 0 0 {name=MPO3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 0 {name=lMPO3s lab=vdd}
C {lab_pin.sym} 3180 1400 0 0 {name=lMPO3g lab=b3}
C {lab_pin.sym} 3220 1430 0 0 {name=lMPO3d lab=pat3}
C {lab_pin.sym} 3220 1400 0 0 {name=lMPO3b lab=vdd}
T {as stage 1} 3245 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1700 0 0 {name=MNO3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1670 0 0 {name=lMNO3d lab=pat3}
C {lab_pin.sym} 3180 1700 0 0 {name=lMNO3g lab=b3}
C {lab_pin.sym} 3220 1730 0 0 {name=lMNO3s lab=vss}
C {lab_pin.sym} 3220 1700 0 0 {name=lMNO3b lab=vss}
T {as stage 1} 3245 1640 0 0 0.2 0.2 {}
