* STOP gate with STOP held across its reopening
.param tend=12n

vdd vdd 0 {vdd}

* STOP through the input buffer: high from 1 to 6 ns, then edges at 7 and 11 ns
vstop ustop 0 pwl(0 0 1n 0 1.03n {vdd} 6n {vdd} 6.03n 0 7n 0 7.03n {vdd} 8n {vdd} 8.03n 0
+ 11n 0 11.03n {vdd} 11.8n {vdd} 11.83n 0)
rstop ustop nstop 100
xin nstop stop vdd 0 io_buf
xw_stop stop 0 cparasitic c=3f

* Gate open from START on
vopen uopen 0 pwl(0 0 0.3n 0 0.33n {vdd})
ropen uopen nopen 100
xopen nopen open vdd 0 logic_buf

* Reopen pulses of one control clock: the first ends while STOP is still high, the second with STOP low
vclr uclr 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 3.04n 0 3.07n {vdd} 4.64n {vdd} 4.67n 0
+ 8.6n 0 8.63n {vdd} 10.2n {vdd} 10.23n 0)
rclr uclr nclr 100
xclr nclr clr vdd 0 logic_buf
xw_clr clr 0 cparasitic c=4f

xgate stop open clr stop_s vdd 0 stop_gate

* Its load in the capture: the samplers' clock buffer and wire
xw_s stop_s 0 cparasitic c=4f
xclk stop_s sample vdd 0 logic_buf
xw_sample sample 0 cparasitic c=8f

.save v(stop) v(clr) v(stop_s) v(vdd) v(xgate.arm)
.tran 0.5p {tend} 0 0.5p

.control
set num_threads=1
run
meas tran supply find v(vdd) at=50p
let half = supply / 2

* Accepted edges at 1, 7 and 11 ns, and none while STOP is held across the first reopening
meas tran accept1 when v(stop_s)=$&half rise=1
meas tran accept2 when v(stop_s)=$&half rise=2
meas tran accept3 when v(stop_s)=$&half rise=3
meas tran stop1 when v(stop)=$&half rise=1
meas tran stop2 when v(stop)=$&half rise=2
meas tran stop3 when v(stop)=$&half rise=3
meas tran held_max max v(stop_s) from=4.8n to=6.9n
let accept_ps = (accept1 - stop1) * 1e12
let reaccept_ps = (accept2 - stop2) * 1e12
let third_ps = (accept3 - stop3) * 1e12
let false_accept = held_max gt half

* Arming after the second reopening, which ends with STOP low
meas tran clr_end when v(clr)=$&half fall=3
meas tran armed when v(xgate.arm)=$&half rise=3
let arm_ps = (armed - clr_end) * 1e12
print accept_ps reaccept_ps third_ps false_accept arm_ps
.endc
.end
