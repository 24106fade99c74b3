* Fine counter with lead flags and samplers
.param resid=100p
.param t0=0.6n
.param tend={t0 + resid + 287.5p + 1600p + 500p}

.subckt tap node y vdd vss
xb node y vdd vss tap_buffer
xwn node vss cparasitic c=10f
xwy y vss cparasitic c=10f
.ends

.subckt stage s f lead vdd vss
xflag s f flag vdd vss lead_flag
xgate f clk vdd vss lead_gate
xsamp flag clk lead leadb vdd vss sa_dff
xwf flag vss cparasitic c=3f
xwc clk vss cparasitic c=3f
.ends

vdd vdd 0 {vdd}

* Slow taps, 112.5 ps a stage, 162.5 ps pulses
vs1 us1 0 pulse(0 {vdd} {t0-12.5p} 25p 25p 137.5p 450p)
vs2 us2 0 pulse(0 {vdd} {t0+100p} 25p 25p 137.5p 450p)
vs3 us3 0 pulse(0 {vdd} {t0+212.5p} 25p 25p 137.5p 450p)
vs4 us4 0 pulse(0 {vdd} {t0+325p} 25p 25p 137.5p 450p)

* Fast taps, 100 ps a stage, 150 ps pulses, a residue later
vf1 uf1 0 pulse(0 {vdd} {t0+resid-12.5p} 25p 25p 125p 400p)
vf2 uf2 0 pulse(0 {vdd} {t0+resid+87.5p} 25p 25p 125p 400p)
vf3 uf3 0 pulse(0 {vdd} {t0+resid+187.5p} 25p 25p 125p 400p)
vf4 uf4 0 pulse(0 {vdd} {t0+resid+287.5p} 25p 25p 125p 400p)

rs1 us1 ns1 100
rs2 us2 ns2 100
rs3 us3 ns3 100
rs4 us4 ns4 100
rf1 uf1 nf1 100
rf2 uf2 nf2 100
rf3 uf3 nf3 100
rf4 uf4 nf4 100
xts1 ns1 s1 vdd 0 tap
xts2 ns2 s2 vdd 0 tap
xts3 ns3 s3 vdd 0 tap
xts4 ns4 s4 vdd 0 tap
xtf1 nf1 f1 vdd 0 tap
xtf2 nf2 f2 vdd 0 tap
xtf3 nf3 f3 vdd 0 tap
xtf4 nf4 f4 vdd 0 tap

* Clear from the logic, released before the rings start
vclr uclr 0 pwl(0 {vdd} 0.3n {vdd} 0.325n 0)
rclr uclr nclr 100
xclr nclr clr vdd 0 logic_buf

* Four stages and the counter
xst1 s1 f1 lead1 vdd 0 stage
xst2 s2 f2 lead2 vdd 0 stage
xst3 s3 f3 lead3 vdd 0 stage
xst4 s4 f4 lead4 vdd 0 stage
xcnt f1 f2 f3 f4 lead1 lead2 lead3 lead4 clr laps0 laps1 laps2 pat1 pat2 pat3 halt ring_en strobe2 vdd 0 fine_counter
xwl1 lead1 0 cparasitic c=5f
xwl2 lead2 0 cparasitic c=5f
xwl3 lead3 0 cparasitic c=5f
xwl4 lead4 0 cparasitic c=5f
xwh halt 0 cparasitic c=5f
xwe ring_en 0 cparasitic c=10f
xws strobe2 0 cparasitic c=10f
xwp1 pat1 0 cparasitic c=5f
xwp2 pat2 0 cparasitic c=5f
xwp3 pat3 0 cparasitic c=5f
xwq0 laps0 0 cparasitic c=5f
xwq1 laps1 0 cparasitic c=5f
xwq2 laps2 0 cparasitic c=5f

.save v(laps0) v(laps1) v(laps2) v(pat1) v(pat2) v(pat3) v(halt) v(strobe2) v(ring_en) v(f1) v(f4) v(lead4)
.tran 0.5p {tend} 0 0.5p

.option noinit

* Count read near the end, after the freeze
.meas tran l0 find v(laps0) at={tend-50p}
.meas tran l1 find v(laps1) at={tend-50p}
.meas tran l2 find v(laps2) at={tend-50p}
.meas tran q1 find v(pat1) at={tend-50p}
.meas tran q2 find v(pat2) at={tend-50p}
.meas tran q3 find v(pat3) at={tend-50p}
.meas tran h find v(halt) at={tend-50p}
.meas tran laps param='(l0 > 0.6 ? 1 : 0) + 2 * (l1 > 0.6 ? 1 : 0) + 4 * (l2 > 0.6 ? 1 : 0)'
.meas tran pattern param='(q1 > 0.6 ? 1 : 0) + (q2 > 0.6 ? 1 : 0) + (q3 > 0.6 ? 1 : 0)'
.meas tran n param='4 * laps + pattern'
.meas tran halted param='h > 0.6 ? 1 : 0'
.meas tran error_lsb param='n - resid / 12.5p'

* Halt and strobe 2 against the first fast tap
.meas tran tf1 when v(f1)=0.6 rise=1
.meas tran th when v(halt)=0.6 rise=1
.meas tran ts2 when v(strobe2)=0.6 rise=1
.meas tran halt_after_f1_ps param='(th - tf1) * 1e12'
.meas tran strobe2_after_f1_ps param='(ts2 - tf1) * 1e12'

* Strobe 2 against the second f4 edge, ring_en against the fifth
.meas tran tf4b when v(f4)=0.6 rise=2
.meas tran tf4e when v(f4)=0.6 rise=5
.meas tran te when v(ring_en)=0.6 fall=1
.meas tran strobe2_after_f4_2_ps param='(ts2 - tf4b) * 1e12'
.meas tran ring_en_after_f4_5_ps param='(te - tf4e) * 1e12'
.meas tran f4_edges_seen param='(te > tf4e) ? 5 : 0'
.end
