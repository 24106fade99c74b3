* Fine counter with lead samplers
.param resid=100p
.param t0=0.8n tf={t0+resid} tend=3.8n

.subckt tapdrv a y vdd vss
xa a m vdd vss logic_buf
xb m y vdd vss logic_buf
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* Slow ring taps, 112.5 ps a stage
vs1 us1 0 pulse(0 {vdd} {t0} 25p 25p 200p 450p)
vs2 us2 0 pulse(0 {vdd} {t0+112.5p} 25p 25p 200p 450p)
vs3 us3 0 pulse(0 {vdd} {t0+225p} 25p 25p 200p 450p)
vs4 us4 0 pulse(0 {vdd} {t0+337.5p} 25p 25p 200p 450p)

* Fast ring taps, 100 ps a stage, started a residue later
vf1 uf1 0 pulse(0 {vdd} {tf} 25p 25p 175p 400p)
vf2 uf2 0 pulse(0 {vdd} {tf+100p} 25p 25p 175p 400p)
vf3 uf3 0 pulse(0 {vdd} {tf+200p} 25p 25p 175p 400p)
vf4 uf4 0 pulse(0 {vdd} {tf+300p} 25p 25p 175p 400p)

rs1 us1 ts1 100
rs2 us2 ts2 100
rs3 us3 ts3 100
rs4 us4 ts4 100
rf1 uf1 tf1 100
rf2 uf2 tf2 100
rf3 uf3 tf3 100
rf4 uf4 tf4 100
xs1 ts1 s1 vdd vss tapdrv
xs2 ts2 s2 vdd vss tapdrv
xs3 ts3 s3 vdd vss tapdrv
xs4 ts4 s4 vdd vss tapdrv
xf1 tf1 f1 vdd vss tapdrv
xf2 tf2 f2 vdd vss tapdrv
xf3 tf3 f3 vdd vss tapdrv
xf4 tf4 f4 vdd vss tapdrv

* Clear from the logic, released before the rings start
vclr uc 0 pwl(0 {vdd} 0.4n {vdd} 0.43n 0)
rclr uc clrl 100
xclr clrl clr vdd vss logic_buf

* Lead samplers and counter
xl1 s1 f1 lead1 leadb1 vdd vss sa_dff
xl2 s2 f2 lead2 leadb2 vdd vss sa_dff
xl3 s3 f3 lead3 leadb3 vdd vss sa_dff
xl4 s4 f4 lead4 leadb4 vdd vss sa_dff
.ic v(lead1)=0 v(lead2)=0 v(lead3)=0 v(lead4)=0
xcnt f1 f2 f3 f4 lead1 lead2 lead3 lead4 clr laps0 laps1 laps2 pat1 pat2 pat3 halt ring_en strobe2 vdd vss fine_counter

* Wire loads
xw1 f1 vss cparasitic c=10f
xw2 f2 vss cparasitic c=10f
xw3 f3 vss cparasitic c=10f
xw4 f4 vss cparasitic c=10f
xw5 s1 vss cparasitic c=10f
xw6 s2 vss cparasitic c=10f
xw7 s3 vss cparasitic c=10f
xw8 s4 vss cparasitic c=10f
xw9 halt vss cparasitic c=5f
xw10 ring_en vss cparasitic c=10f
xw11 strobe2 vss cparasitic c=10f

.tran 0.5p {tend}
.save v(laps0) v(laps1) v(laps2) v(pat1) v(pat2) v(pat3) v(halt) v(ring_en) v(strobe2) v(f4) v(lead4)

.control
echo "counter: residue 100 ps"
run
meas tran l0 find v(laps0) at=3.7n
meas tran l1 find v(laps1) at=3.7n
meas tran l2 find v(laps2) at=3.7n
meas tran q1 find v(pat1) at=3.7n
meas tran q2 find v(pat2) at=3.7n
meas tran q3 find v(pat3) at=3.7n
meas tran h find v(halt) at=3.7n
meas tran th when v(halt)=0.6 rise=1
meas tran ten when v(ring_en)=0.6 fall=1
meas tran tf4 when v(f4)=0.6 rise=1
meas tran tst when v(strobe2)=0.6 rise=1
let laps_r100 = (l0 gt 0.6) + 2 * (l1 gt 0.6) + 4 * (l2 gt 0.6)
let pattern_r100 = (q1 gt 0.6) + (q2 gt 0.6) + (q3 gt 0.6)
let n_r100 = 4 * laps_r100 + pattern_r100
let error_r100 = n_r100 - 100 / 12.5
let halt_r100 = h gt 0.6
let strobe2_after_f4_ps = (tst - tf4) * 1e12
let ring_stop_after_f4_ps = (ten - tf4) * 1e12
print laps_r100 pattern_r100 n_r100 error_r100 halt_r100 strobe2_after_f4_ps ring_stop_after_f4_ps

echo "counter: residue 150 ps"
alterparam resid=150p
reset
run
meas tran l0 find v(laps0) at=3.7n
meas tran l1 find v(laps1) at=3.7n
meas tran l2 find v(laps2) at=3.7n
meas tran q1 find v(pat1) at=3.7n
meas tran q2 find v(pat2) at=3.7n
meas tran q3 find v(pat3) at=3.7n
meas tran h find v(halt) at=3.7n
let laps_r150 = (l0 gt 0.6) + 2 * (l1 gt 0.6) + 4 * (l2 gt 0.6)
let pattern_r150 = (q1 gt 0.6) + (q2 gt 0.6) + (q3 gt 0.6)
let n_r150 = 4 * laps_r150 + pattern_r150
let error_r150 = n_r150 - 150 / 12.5
let halt_r150 = h gt 0.6
print laps_r150 pattern_r150 n_r150 error_r150 halt_r150

echo "counter: residue 200 ps"
alterparam resid=200p
reset
run
meas tran l0 find v(laps0) at=3.7n
meas tran l1 find v(laps1) at=3.7n
meas tran l2 find v(laps2) at=3.7n
meas tran q1 find v(pat1) at=3.7n
meas tran q2 find v(pat2) at=3.7n
meas tran q3 find v(pat3) at=3.7n
meas tran h find v(halt) at=3.7n
let laps_r200 = (l0 gt 0.6) + 2 * (l1 gt 0.6) + 4 * (l2 gt 0.6)
let pattern_r200 = (q1 gt 0.6) + (q2 gt 0.6) + (q3 gt 0.6)
let n_r200 = 4 * laps_r200 + pattern_r200
let error_r200 = n_r200 - 200 / 12.5
let halt_r200 = h gt 0.6
print laps_r200 pattern_r200 n_r200 error_r200 halt_r200
.endc
