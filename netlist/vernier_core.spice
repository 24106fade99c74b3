* Vernier ring pair

.subckt vernier_core fstart fstop ring_en clr vctrl s1 s2 s3 s4 f1 f2 f3 f4 f1c f2c f3c f4c vdd vss

* Start pulses from the fine START and STOP levels
xstart_s fstart sbn vdd vss start_pulse
xstart_f fstop fbn vdd vss start_pulse

* Slow (START) ring, each element reset by the next
xs1 sn4 sbn ring_en sn2 clr sn1 vctrl vdd vss vernier_slow_element
xs2 sn1 vdd vdd sn3 clr sn2 vctrl vdd vss vernier_slow_element
xs3 sn2 vdd vdd sn4 clr sn3 vctrl vdd vss vernier_slow_element
xs4 sn3 vdd vdd sn1 clr sn4 vctrl vdd vss vernier_slow_element

* Fast (STOP) ring
xf1 fn4 fbn ring_en fn2 clr fn1 vctrl vdd vss coarse_element
xf2 fn1 vdd vdd fn3 clr fn2 vctrl vdd vss coarse_element
xf3 fn2 vdd vdd fn4 clr fn3 vctrl vdd vss coarse_element
xf4 fn3 vdd vdd fn1 clr fn4 vctrl vdd vss coarse_element

* Tap buffers
xts1 sn1 s1 vdd vss tap_buffer
xts2 sn2 s2 vdd vss tap_buffer
xts3 sn3 s3 vdd vss tap_buffer
xts4 sn4 s4 vdd vss tap_buffer
xtf1 fn1 f1 vdd vss tap_buffer
xtf2 fn2 f2 vdd vss tap_buffer
xtf3 fn3 f3 vdd vss tap_buffer
xtf4 fn4 f4 vdd vss tap_buffer

* Second tap buffers: the fast ones feed the counter, the slow ones are dummies, so that no node of either
* ring carries more than the others
xts1c sn1 s1c vdd vss tap_buffer
xts2c sn2 s2c vdd vss tap_buffer
xts3c sn3 s3c vdd vss tap_buffer
xts4c sn4 s4c vdd vss tap_buffer
xtf1c fn1 f1c vdd vss tap_buffer
xtf2c fn2 f2c vdd vss tap_buffer
xtf3c fn3 f3c vdd vss tap_buffer
xtf4c fn4 f4c vdd vss tap_buffer

* Ring node wires, slow ring at nine eighths
xw_s1 sn1 vss cparasitic c=2.25f
xw_s2 sn2 vss cparasitic c=2.25f
xw_s3 sn3 vss cparasitic c=2.25f
xw_s4 sn4 vss cparasitic c=2.25f
xw_f1 fn1 vss cparasitic c=2f
xw_f2 fn2 vss cparasitic c=2f
xw_f3 fn3 vss cparasitic c=2f
xw_f4 fn4 vss cparasitic c=2f

* Control wires
xw_clr clr vss cparasitic c=20f
xw_en ring_en vss cparasitic c=10f
.ends
