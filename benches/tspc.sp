* TSPC flip-flop at 2.5 GHz
.param tend=4.2n

vdd vdd 0 {vdd}

* Clock as the reference input, 400 ps period, one input buffer a flip-flop
vck uck 0 pulse(0 {vdd} 0.6n 25p 25p 175p 400p)
rck uck nck 100
xbuf1 nck clk vdd 0 io_buf
xbuf2 nck clk2 vdd 0 io_buf
xbuf3 nck clk3 vdd 0 io_buf
xwc1 clk 0 cparasitic c=5f
xwc2 clk2 0 cparasitic c=5f
xwc3 clk3 0 cparasitic c=5f

* Reset low until 0.4 ns, again from 2.95 ns to 3.5 ns while the clock runs
vrn urn 0 pwl(0 0 0.4n 0 0.425n {vdd} 2.95n {vdd} 2.975n 0 3.5n 0 3.525n {vdd})
rrn urn nrn 100
xrn nrn rn vdd 0 logic_buf

* Divider and a follower, each on the same clock
xff1 qb1 clk rn q1 qb1 vdd 0 tspc_dff
xff2 q1 clk2 rn q2 qb2 vdd 0 tspc_dff
xw1 q1 0 cparasitic c=5f
xw2 qb1 0 cparasitic c=5f
xw3 q2 0 cparasitic c=5f
xw4 qb2 0 cparasitic c=5f

* Held zero, for the glitch on qb while y falls
xff3 0 clk3 rn q3 qb3 vdd 0 tspc_dff
xw5 q3 0 cparasitic c=5f
xw6 qb3 0 cparasitic c=5f

.save v(clk) v(clk2) v(rn) v(q1) v(qb1) v(q2) v(qb2) v(q3)
.tran 0.5p {tend} 0 0.5p
.option noinit

* Clock to q of the divider, both edges
.meas tran tck1 when v(clk)=0.6 rise=1
.meas tran tq1r when v(q1)=0.6 rise=1 from=0.45n
.meas tran tck2 when v(clk)=0.6 rise=2
.meas tran tq1f when v(q1)=0.6 fall=1 from=0.45n
.meas tran cq_rise_ps param='(tq1r - tck1) * 1e12'
.meas tran cq_fall_ps param='(tq1f - tck2) * 1e12'

* Follower one clock behind the divider
.meas tran tck3 when v(clk2)=0.6 rise=2
.meas tran tq2r when v(q2)=0.6 rise=1 from=0.45n
.meas tran follow_cq_ps param='(tq2r - tck3) * 1e12'

* Divider period over four cycles
.meas tran tr1 when v(q1)=0.6 rise=1 from=0.45n
.meas tran tr3 when v(q1)=0.6 rise=3 from=0.45n
.meas tran div_period_ps param='(tr3 - tr1) / 2 * 1e12'

* Reset while the clock runs, and release
.meas tran trn when v(rn)=0.6 fall=1 from=2.9n
.meas tran tq1low when v(q1)=0.6 fall=1 from=2.9n
.meas tran q1_reset find v(q1) at=3.45n
.meas tran q2_reset find v(q2) at=3.45n
.meas tran qb1_reset find v(qb1) at=3.45n
.meas tran q1_after find v(q1) at=3.75n
.meas tran q1_late find v(q1) at=4.15n
.meas tran q3_glitch_max max v(q3) from=0.5n to=2.9n
.meas tran qb1_low_max max v(qb1) from=1.75n to=1.88n
.end
