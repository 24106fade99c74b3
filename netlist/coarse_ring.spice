* Coarse ring and replica line

* Replica of the coarse ring for the DLL
* The detector reads P1 against P5, four ring elements apart. P0's edge is shaped by the injection and is
* slower than a ring edge, so a line read from P0 ran 1% faster than the ring at the same vctrl.
.subckt replica_line ref vctrl pref pfb vdd vss

* Shaping element, fired through b by every reference edge
xstart ref bn vdd vss start_pulse
xe0 vss bn vss p1 vss p0 vctrl vdd vss coarse_element

* Timed elements, P1 to P5
xe1 p0 vdd vdd p2 vss p1 vctrl vdd vss coarse_element
xe2 p1 vdd vdd p3 vss p2 vctrl vdd vss coarse_element
xe3 p2 vdd vdd p4 vss p3 vctrl vdd vss coarse_element
xe4 p3 vdd vdd p5 vss p4 vctrl vdd vss coarse_element
xe5 p4 vdd vdd p6 vss p5 vctrl vdd vss coarse_element

* Reset supplier for e5
* e6 is reset from its own tap, so its pulse is shorter than a ring pulse. Only the falling edge of P6 moves.
xe6 p5 vdd vdd q6a vss p6 vctrl vdd vss coarse_element

* Two tap buffers on every node, as on every ring node
xta0 p0 q0a vdd vss tap_buffer
xtb0 p0 q0b vdd vss tap_buffer
xta1 p1 pref vdd vss tap_buffer
xtb1 p1 q1b vdd vss tap_buffer
xta2 p2 q2a vdd vss tap_buffer
xtb2 p2 q2b vdd vss tap_buffer
xta3 p3 q3a vdd vss tap_buffer
xtb3 p3 q3b vdd vss tap_buffer
xta4 p4 q4a vdd vss tap_buffer
xtb4 p4 q4b vdd vss tap_buffer
xta5 p5 pfb vdd vss tap_buffer
xtb5 p5 q5b vdd vss tap_buffer
xta6 p6 q6a vdd vss tap_buffer
xtb6 p6 q6b vdd vss tap_buffer

* Ring node wires
xw_p0 p0 vss cparasitic c=2f
xw_p1 p1 vss cparasitic c=2f
xw_p2 p2 vss cparasitic c=2f
xw_p3 p3 vss cparasitic c=2f
xw_p4 p4 vss cparasitic c=2f
xw_p5 p5 vss cparasitic c=2f
xw_p6 p6 vss cparasitic c=2f

* Phase detector wires
xw_pref pref vss cparasitic c=4f
xw_pfb pfb vss cparasitic c=4f

* Tap loads as on a coarse phase
xw_q0a q0a vss cparasitic c=12f
xw_q2a q2a vss cparasitic c=12f
xw_q3a q3a vss cparasitic c=12f
xw_q4a q4a vss cparasitic c=12f
xw_q6a q6a vss cparasitic c=12f
.ends

* Coarse ring, started through b of element 1
.subckt coarse_ring sel clr vctrl ph1 ph2 ph3 ph4 vdd vss
xstart sel bn vdd vss start_pulse

* Four elements, each reset by the next
xe1 n4 bn sel n2 clr n1 vctrl vdd vss coarse_element
xe2 n1 vdd vdd n3 clr n2 vctrl vdd vss coarse_element
xe3 n2 vdd vdd n4 clr n3 vctrl vdd vss coarse_element
xe4 n3 vdd vdd n1 clr n4 vctrl vdd vss coarse_element

* Two tap buffers on every node, the second as a dummy
xt1 n1 ph1 vdd vss tap_buffer
xt2 n2 ph2 vdd vss tap_buffer
xt3 n3 ph3 vdd vss tap_buffer
xt4 n4 ph4 vdd vss tap_buffer
xd1 n1 d1 vdd vss tap_buffer
xd2 n2 d2 vdd vss tap_buffer
xd3 n3 d3 vdd vss tap_buffer
xd4 n4 d4 vdd vss tap_buffer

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
