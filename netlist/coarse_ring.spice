* Coarse ring and replica line

* Replica of the coarse ring for the DLL
.subckt replica_line ref vctrl pref pfb vdd vss

* Injection element, fired by every reference edge
* The injection element is reset by P2 like a ring element, and its pulse ends before the next reference edge.
xe0 vss ref vss p2 vss p0 vctrl vdd vss coarse_element

* Timed elements, P0 to P4
xe1 p0 vss vdd p3 vss p1 vctrl vdd vss coarse_element
xe2 p1 vss vdd p4 vss p2 vctrl vdd vss coarse_element
xe3 p2 vss vdd p5 vss p3 vctrl vdd vss coarse_element
xe4 p3 vss vdd p6 vss p4 vctrl vdd vss coarse_element

* Reset elements
* E5 and E6 supply the resets of E3 and E4, and E7 and E8 reset them. E7 and E8 are reset by their own taps
* and may fire twice, which only moves the falling edges of P5 and P6.
xe5 p4 vss vdd p7 vss p5 vctrl vdd vss coarse_element
xe6 p5 vss vdd p8 vss p6 vctrl vdd vss coarse_element
xe7 p6 vss vdd q7 vss p7 vctrl vdd vss coarse_element
xe8 p7 vss vdd q8 vss p8 vctrl vdd vss coarse_element

* Tap buffers
xt0 p0 pref vdd vss tap_buffer
xt1 p1 q1 vdd vss tap_buffer
xt2 p2 q2 vdd vss tap_buffer
xt3 p3 q3 vdd vss tap_buffer
xt4 p4 pfb vdd vss tap_buffer
xt5 p5 q5 vdd vss tap_buffer
xt6 p6 q6 vdd vss tap_buffer
xt7 p7 q7 vdd vss tap_buffer
xt8 p8 q8 vdd vss tap_buffer

* Reset input that P0 would drive in a ring
xr_p0 p0 vss cparasitic c=3f


* Ring node wires
xw_p0 p0 vss cparasitic c=2f
xw_p1 p1 vss cparasitic c=2f
xw_p2 p2 vss cparasitic c=2f
xw_p3 p3 vss cparasitic c=2f
xw_p4 p4 vss cparasitic c=2f
xw_p5 p5 vss cparasitic c=2f
xw_p6 p6 vss cparasitic c=2f
xw_p7 p7 vss cparasitic c=2f
xw_p8 p8 vss cparasitic c=2f

* Tap loads as on a coarse phase (sampler, delay cell, counter clock, wire)
xw_q0 pref vss cparasitic c=12f
xw_q1 q1 vss cparasitic c=12f
xw_q2 q2 vss cparasitic c=12f
xw_q3 q3 vss cparasitic c=12f
xw_q4 pfb vss cparasitic c=12f
xw_q5 q5 vss cparasitic c=12f
xw_q6 q6 vss cparasitic c=12f
.ends

* Coarse ring with its START latch
.subckt coarse_ring start rn vctrl run gate_open ph1 ph2 ph3 ph4 vdd vss
xctl start rn run clr gate_open vdd vss ring_ctrl

* Four elements, each reset by the node two stages on
xe1 n4 run run n3 clr n1 vctrl vdd vss coarse_element
xe2 n1 vss vdd n4 clr n2 vctrl vdd vss coarse_element
xe3 n2 vss vdd n1 clr n3 vctrl vdd vss coarse_element
xe4 n3 vss vdd n2 clr n4 vctrl vdd vss coarse_element

* Tap buffers
xt1 n1 ph1 vdd vss tap_buffer
xt2 n2 ph2 vdd vss tap_buffer
xt3 n3 ph3 vdd vss tap_buffer
xt4 n4 ph4 vdd vss tap_buffer

* Ring node wires
* The ring is folded, so the closing wire from n4 is as short as the others.
xw_n1 n1 vss cparasitic c=2f
xw_n2 n2 vss cparasitic c=2f
xw_n3 n3 vss cparasitic c=2f
xw_n4 n4 vss cparasitic c=2f

* Control wires
xw_clr clr vss cparasitic c=15f
xw_run run vss cparasitic c=4f
xw_gate gate_open vss cparasitic c=4f
.ends
