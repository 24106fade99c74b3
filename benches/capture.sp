* Coarse capture
.include netlist/coarse_capture.spice
.param tph=1n tlap=400p
.param tstop1=0.7n tstop2=2.98n tstop3=3.62n tstop4=5.08n tstop5=6.35n
.param tstrobe1=3.45n tstrobe2=5.5n

.subckt tapdrv a y vdd vss
xa a m vdd vss logic_buf
xb m y vdd vss logic_buf
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* Ring phases, 200 ps pulses 100 ps apart
vp1 u1 0 pulse(0 {vdd} {tph} 25p 25p 175p {tlap})
vp2 u2 0 pulse(0 {vdd} {tph+100p} 25p 25p 175p {tlap})
vp3 u3 0 pulse(0 {vdd} {tph+200p} 25p 25p 175p {tlap})
vp4 u4 0 pulse(0 {vdd} {tph+300p} 25p 25p 175p {tlap})
rp1 u1 t1 100
rp2 u2 t2 100
rp3 u3 t3 100
rp4 u4 t4 100
xp1 t1 ph1 vdd vss tapdrv
xp2 t2 ph2 vdd vss tapdrv
xp3 t3 ph3 vdd vss tapdrv
xp4 t4 ph4 vdd vss tapdrv

* STOP pulses: before open, accepted, dead time, accepted, after the range
vstop us 0 pwl(0 0 {tstop1} 0 {tstop1+25p} {vdd} {tstop1+300p} {vdd} {tstop1+325p} 0
+ {tstop2} 0 {tstop2+25p} {vdd} {tstop2+300p} {vdd} {tstop2+325p} 0
+ {tstop3} 0 {tstop3+25p} {vdd} {tstop3+300p} {vdd} {tstop3+325p} 0
+ {tstop4} 0 {tstop4+25p} {vdd} {tstop4+300p} {vdd} {tstop4+325p} 0
+ {tstop5} 0 {tstop5+25p} {vdd} {tstop5+300p} {vdd} {tstop5+325p} 0)
rstop us ts 100
xstop ts stop vdd vss tapdrv

* Gate and logic controls
vopen uo 0 pwl(0 0 1n 0 1.03n {vdd} 6n {vdd} 6.03n 0)
ropen uo open 100
vreopen ur 0 pwl(0 0 4.2n 0 4.23n {vdd} 4.5n {vdd} 4.53n 0 6.1n 0 6.13n {vdd} 6.3n {vdd} 6.33n 0)
rreopen ur reopen 100
vrn un 0 pwl(0 0 0.2n 0 0.23n {vdd})
rrn un rn 100
vcnt uc 0 pwl(0 0 0.6n 0 0.63n {vdd})
rcnt uc cnt_rn 100

* Strobe 1 as the fine-stage buffer would give it
vstrobe ug 0 pwl(0 0 {tstrobe1} 0 {tstrobe1+25p} {vdd} {tstrobe1+700p} {vdd} {tstrobe1+725p} 0
+ {tstrobe2} 0 {tstrobe2+25p} {vdd} {tstrobe2+700p} {vdd} {tstrobe2+725p} 0)
rstrobe ug tg 100
xstrobe tg strobe1 vdd vss tapdrv

* Reference clock, 2.5 GHz
vref uf 0 pulse(0 {vdd} 0.1n 25p 25p 175p 400p)
rref uf tf 100
xref tf ref vdd vss tapdrv

xcap stop open reopen rn cnt_rn ph1 ph2 ph3 ph4 strobe1 ref stop_s k1 k2 k3 k4 xb1 yb1
+ cxb0 cxb1 cyb0 cyb1 ck1 ck2 ck3 ck4 clk_ctl vdd vss coarse_capture

* Phase wires, fine stage and clock loads
xw1 ph1 vss cparasitic c=10f
xw2 ph2 vss cparasitic c=10f
xw3 ph3 vss cparasitic c=10f
xw4 ph4 vss cparasitic c=10f
xw5 stop_s vss cparasitic c=5f
xw6 clk_ctl vss cparasitic c=10f

.tran 0.5p 6.8n
.save v(stop_s) v(k1) v(k2) v(k3) v(k4) v(ph1) v(ph2) v(ph3) v(ph4) v(strobe1) v(cxb0) v(cxb1) v(cyb0) v(cyb1)
+ v(ck1) v(ck2) v(ck3) v(ck4) v(clk_ctl) v(xb1) v(yb1) v(stop)

.control
run
echo "capture: STOP gate"
meas tran g1 find v(stop_s) at=2.9n
meas tran g2 find v(stop_s) at=3.5n
meas tran g3 find v(stop_s) at=4.1n
meas tran g4 find v(stop_s) at=4.9n
meas tran g5 find v(stop_s) at=5.5n
meas tran g6 find v(stop_s) at=6.7n
let gate_seen = 32 * (g1 gt 0.6) + 16 * (g2 gt 0.6) + 8 * (g3 gt 0.6) + 4 * (g4 gt 0.6) + 2 * (g5 gt 0.6) + (g6 gt 0.6)
let gate_expected = 16 + 8 + 2
let gate_errors = (gate_seen - gate_expected) ne 0
meas tran tss1 when v(stop_s)=0.6 rise=1
meas tran tss2 when v(stop_s)=0.6 rise=2
meas tran tst1 when v(stop)=0.6 rise=2
let stop_to_stop_s_ps = (tss1 - tst1) * 1e12
print gate_seen gate_expected gate_errors stop_to_stop_s_ps

echo "capture: phase samples at the two accepted STOPs"
let later1 = tss1 + 250p
let later2 = tss2 + 250p
meas tran e11 find v(ph1) at=tss1
meas tran e12 find v(ph2) at=tss1
meas tran e13 find v(ph3) at=tss1
meas tran e14 find v(ph4) at=tss1
meas tran s11 find v(k1) at=$&later1
meas tran s12 find v(k2) at=$&later1
meas tran s13 find v(k3) at=$&later1
meas tran s14 find v(k4) at=$&later1
meas tran e21 find v(ph1) at=tss2
meas tran e22 find v(ph2) at=tss2
meas tran e23 find v(ph3) at=tss2
meas tran e24 find v(ph4) at=tss2
meas tran s21 find v(k1) at=$&later2
meas tran s22 find v(k2) at=$&later2
meas tran s23 find v(k3) at=$&later2
meas tran s24 find v(k4) at=$&later2
let phases1 = 8 * (e11 gt 0.6) + 4 * (e12 gt 0.6) + 2 * (e13 gt 0.6) + (e14 gt 0.6)
let samples1 = 8 * (s11 gt 0.6) + 4 * (s12 gt 0.6) + 2 * (s13 gt 0.6) + (s14 gt 0.6)
let phases2 = 8 * (e21 gt 0.6) + 4 * (e22 gt 0.6) + 2 * (e23 gt 0.6) + (e24 gt 0.6)
let samples2 = 8 * (s21 gt 0.6) + 4 * (s22 gt 0.6) + 2 * (s23 gt 0.6) + (s24 gt 0.6)
let sample_errors = ((samples1 - phases1) ne 0) + ((samples2 - phases2) ne 0)
print phases1 samples1 phases2 samples2 sample_errors

echo "capture: counters and captures on strobe 1"
meas tran tx1 when v(ph4)=0.6 rise=1
meas tran ty1 when v(ph2)=0.6 rise=1
meas tran tg1 when v(strobe1)=0.6 rise=1
meas tran tg2 when v(strobe1)=0.6 rise=2
let edges_x1 = floor((tg1 - tx1) / 400p) + 1
let edges_y1 = floor((tg1 - ty1) / 400p) + 1
let edges_x2 = floor((tg2 - tx1) / 400p) + 1
let edges_y2 = floor((tg2 - ty1) / 400p) + 1
let age_x1_ps = (tg1 - tx1 - (edges_x1 - 1) * 400p) * 1e12
let age_y1_ps = (tg1 - ty1 - (edges_y1 - 1) * 400p) * 1e12
let age_x2_ps = (tg2 - tx1 - (edges_x2 - 1) * 400p) * 1e12
let age_y2_ps = (tg2 - ty1 - (edges_y2 - 1) * 400p) * 1e12
let expect_x1 = edges_x1 - 4 * floor(edges_x1 / 4)
let expect_y1 = edges_y1 - 4 * floor(edges_y1 / 4)
let expect_x2 = edges_x2 - 4 * floor(edges_x2 / 4)
let expect_y2 = edges_y2 - 4 * floor(edges_y2 / 4)
meas tran a1 find v(cxb0) at=4.0n
meas tran a2 find v(cxb1) at=4.0n
meas tran a3 find v(cyb0) at=4.0n
meas tran a4 find v(cyb1) at=4.0n
meas tran a5 find v(ck1) at=4.0n
meas tran a6 find v(ck2) at=4.0n
meas tran a7 find v(ck3) at=4.0n
meas tran a8 find v(ck4) at=4.0n
meas tran b1 find v(cxb0) at=6.0n
meas tran b2 find v(cxb1) at=6.0n
meas tran b3 find v(cyb0) at=6.0n
meas tran b4 find v(cyb1) at=6.0n
meas tran b5 find v(ck1) at=6.0n
meas tran b6 find v(ck2) at=6.0n
meas tran b7 find v(ck3) at=6.0n
meas tran b8 find v(ck4) at=6.0n
let captured_x1 = (a1 gt 0.6) + 2 * (a2 gt 0.6)
let captured_y1 = (a3 gt 0.6) + 2 * (a4 gt 0.6)
let captured_k1 = 8 * (a5 gt 0.6) + 4 * (a6 gt 0.6) + 2 * (a7 gt 0.6) + (a8 gt 0.6)
let captured_x2 = (b1 gt 0.6) + 2 * (b2 gt 0.6)
let captured_y2 = (b3 gt 0.6) + 2 * (b4 gt 0.6)
let captured_k2 = 8 * (b5 gt 0.6) + 4 * (b6 gt 0.6) + 2 * (b7 gt 0.6) + (b8 gt 0.6)
print expect_x1 captured_x1 age_x1_ps expect_y1 captured_y1 age_y1_ps captured_k1
print expect_x2 captured_x2 age_x2_ps expect_y2 captured_y2 age_y2_ps captured_k2
* A counter that ticked less than 250 ps before the strobe may still ripple, so only a settled one is checked
let err_x1 = (age_x1_ps ge 250) * (captured_x1 ne expect_x1)
let err_y1 = (age_y1_ps ge 250) * (captured_y1 ne expect_y1)
let err_x2 = (age_x2_ps ge 250) * (captured_x2 ne expect_x2)
let err_y2 = (age_y2_ps ge 250) * (captured_y2 ne expect_y2)
let count_errors = err_x1 + err_y1 + err_x2 + err_y2
let k_capture_errors = ((captured_k1 - samples1) ne 0) + ((captured_k2 - samples2) ne 0)
print count_errors k_capture_errors

echo "capture: reference divider"
meas tran tc1 when v(clk_ctl)=0.6 rise=2
meas tran tc2 when v(clk_ctl)=0.6 rise=3
let clk_ctl_period_ps = (tc2 - tc1) * 1e12
let capture_errors = gate_errors + sample_errors + count_errors + k_capture_errors
print clk_ctl_period_ps capture_errors
.endc
