* Coarse ring and replica line

* Replica of the coarse ring for the DLL
.subckt replica_line ref vctrl pref pfb vdd vss

* Shaping element, fired through b by every reference edge
xstart ref bn vdd vss start_pulse
xe0 vss bn vss p1 vss p0 vctrl vdd vss coarse_element

* Timed elements, P0 to P4
xe1 p0 vdd vdd p2 vss p1 vctrl vdd vss coarse_element
xe2 p1 vdd vdd p3 vss p2 vctrl vdd vss coarse_element
xe3 p2 vdd vdd p4 vss p3 vctrl vdd vss coarse_element
xe4 p3 vdd vdd p5 vss p4 vctrl vdd vss coarse_element

* Reset supplier for E4
* E5 is reset from its own tap, so its pulse is shorter than a ring pulse. Only the falling edge of P5 moves.
xe5 p4 vdd vdd q5 vss p5 vctrl vdd vss coarse_element

* Tap buffers
xt0 p0 pref vdd vss tap_buffer
xt1 p1 q1 vdd vss tap_buffer
xt2 p2 q2 vdd vss tap_buffer
xt3 p3 q3 vdd vss tap_buffer
xt4 p4 pfb vdd vss tap_buffer
xt5 p5 q5 vdd vss tap_buffer

* Reset gate that P0 would drive in a ring
xr_p0 p0 vss cparasitic c=2f

* Ring node wires
xw_p0 p0 vss cparasitic c=2f
xw_p1 p1 vss cparasitic c=2f
xw_p2 p2 vss cparasitic c=2f
xw_p3 p3 vss cparasitic c=2f
xw_p4 p4 vss cparasitic c=2f
xw_p5 p5 vss cparasitic c=2f

* Phase detector wires
xw_pref pref vss cparasitic c=4f
xw_pfb pfb vss cparasitic c=4f

* Tap loads as on a coarse phase
xw_q1 q1 vss cparasitic c=12f
xw_q2 q2 vss cparasitic c=12f
xw_q3 q3 vss cparasitic c=12f
xw_q5 q5 vss cparasitic c=12f
.ends

* Coarse ring, started through b of element 1
.subckt coarse_ring sel clr vctrl ph1 ph2 ph3 ph4 vdd vss
xstart sel bn vdd vss start_pulse

* Four elements, each reset by the next
xe1 n4 bn sel n2 clr n1 vctrl vdd vss coarse_element
xe2 n1 vdd vdd n3 clr n2 vctrl vdd vss coarse_element
xe3 n2 vdd vdd n4 clr n3 vctrl vdd vss coarse_element
xe4 n3 vdd vdd n1 clr n4 vctrl vdd vss coarse_element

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
xw_sel sel vss cparasitic c=4f
.ends
