* Vernier ring pair

.subckt vernier_core fstart fstop ring_en clr vctrl band1 band0 s1 s2 s3 s4 f1 f2 f3 f4 vdd vss

* Start pulses and shaping elements from the fine START and STOP levels
* Each shaping element is untuned and holds b of its ring's first element until that element has set
* and its tap resets it. A bare start pulse cannot empty t of a tuned element in band 3 at low vctrl.
xstart_s fstart si0 vdd vss start_pulse
xs0 si0 si0 s1 clr sbn vdd vss vss vdd vss coarse_element
xstart_f fstop fi0 vdd vss start_pulse
xf0 fi0 fi0 f1 clr fbn vdd vss vss vdd vss coarse_element
xw_sbn sbn vss cparasitic c=2f
xw_fbn fbn vss cparasitic c=2f

* Slow (START) ring, each element reset by the next
xs1 sn4 sbn sn2 clr sn1 vctrl band1 band0 vdd vss vernier_slow_element
xs2 sn1 vss sn3 clr sn2 vctrl band1 band0 vdd vss vernier_slow_element
xs3 sn2 vss sn4 clr sn3 vctrl band1 band0 vdd vss vernier_slow_element
xs4 sn3 vss sn1 clr sn4 vctrl band1 band0 vdd vss vernier_slow_element

* Fast (STOP) ring
xf1 fn4 fbn fn2 clr fn1 vctrl band1 band0 vdd vss coarse_element
xf2 fn1 vss fn3 clr fn2 vctrl band1 band0 vdd vss coarse_element
xf3 fn2 vss fn4 clr fn3 vctrl band1 band0 vdd vss coarse_element
xf4 fn3 vss fn1 clr fn4 vctrl band1 band0 vdd vss coarse_element

* Tap buffers
xts1 sn1 s1 vdd vss tap_buffer
xts2 sn2 s2 vdd vss tap_buffer
xts3 sn3 s3 vdd vss tap_buffer
xts4 sn4 s4 vdd vss tap_buffer
xtf1 fn1 f1 vdd vss tap_buffer
xtf2 fn2 f2 vdd vss tap_buffer
xtf3 fn3 f3 vdd vss tap_buffer
xtf4 fn4 f4 vdd vss tap_buffer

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
