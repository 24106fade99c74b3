* Fine stage from its one-shots: the real Vernier rings, lead flags, samplers and counter
.include netlist/vernier_core.spice
.param vtune=0.58
.param resid=100p
.param t0=0.6n
.param tend={t0 + resid + 2.9n}

* Supply and the locked control voltage
vdd vdd 0 {vdd}
vss vss 0 0
vtune vctrl 0 {vtune}

* Clear from the logic, released before the one-shots fire
vclr uclr 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)
rclr uclr nclr 100
xclr nclr clr vdd vss logic_buf
xw_clr clr vss cparasitic c=20f

* Fine START and, a residue later, fine STOP, through 100 ohm with 30 ps edges as the one-shots give them
vstart start_source 0 pwl(0 0 {t0} 0 {t0 + 30p} {vdd})
rstart start_source fstart 100
vstop stop_source 0 pwl(0 0 {t0 + resid} 0 {t0 + resid + 30p} {vdd})
rstop stop_source fstop 100
xw6 fstart vss cparasitic c=5f
xw7 fstop vss cparasitic c=5f

* From here on as in fine_stage
xcore fstart fstop ring_en clr vctrl s1 s2 s3 s4 f1 f2 f3 f4 f1c f2c f3c f4c vdd vss vernier_core
xw8 ring_en vss cparasitic c=5f
xflag1 s1 f1 flag1 vdd vss lead_flag
xflag2 s2 f2 flag2 vdd vss lead_flag
xflag3 s3 f3 flag3 vdd vss lead_flag
xflag4 s4 f4 flag4 vdd vss lead_flag
xgate1 f1 fclk1 vdd vss lead_gate
xgate2 f2 fclk2 vdd vss lead_gate
xgate3 f3 fclk3 vdd vss lead_gate
xgate4 f4 fclk4 vdd vss lead_gate
xlead1 flag1 fclk1 lead1 leadb1 vdd vss sa_dff
xlead2 flag2 fclk2 lead2 leadb2 vdd vss sa_dff
xlead3 flag3 fclk3 lead3 leadb3 vdd vss sa_dff
xlead4 flag4 fclk4 lead4 leadb4 vdd vss sa_dff
xcnt f1c f2c f3c f4c lead1 lead2 lead3 lead4 clr laps0 laps1 laps2 pat1 pat2 pat3 halt ring_en strobe2
+ vdd vss fine_counter
xbstop fstop strobe1 vdd vss logic_buf
xbstart fstart hit vdd vss logic_buf
xw9 strobe1 vss cparasitic c=10f
xw10 hit vss cparasitic c=10f
xdummy hit vss cparasitic c=20f

* The logic's bridges read the count
xwl0 laps0 vss cparasitic c=5f
xwl1 laps1 vss cparasitic c=5f
xwl2 laps2 vss cparasitic c=5f
xwp1 pat1 vss cparasitic c=5f
xwp2 pat2 vss cparasitic c=5f
xwp3 pat3 vss cparasitic c=5f
xwh halt vss cparasitic c=5f
xws strobe2 vss cparasitic c=10f

.save v(laps0) v(laps1) v(laps2) v(pat1) v(pat2) v(pat3) v(halt) v(ring_en)
.tran 0.5p {tend} 0 0.5p

* Count read at the end, after the freeze
.meas tran l0 find v(laps0) at={tend-20p}
.meas tran l1 find v(laps1) at={tend-20p}
.meas tran l2 find v(laps2) at={tend-20p}
.meas tran q1 find v(pat1) at={tend-20p}
.meas tran q2 find v(pat2) at={tend-20p}
.meas tran q3 find v(pat3) at={tend-20p}
.meas tran h find v(halt) at={tend-20p}
.meas tran laps param='(l0 > 0.6 ? 1 : 0) + 2 * (l1 > 0.6 ? 1 : 0) + 4 * (l2 > 0.6 ? 1 : 0)'
.meas tran pattern param='(q1 > 0.6 ? 1 : 0) + (q2 > 0.6 ? 1 : 0) + (q3 > 0.6 ? 1 : 0)'
.meas tran n param='4 * laps + pattern'
.meas tran halted param='h > 0.6 ? 1 : 0'
.end
