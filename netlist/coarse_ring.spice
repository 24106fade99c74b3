* Coarse ring and replica line

* Replica of the coarse ring for the DLL
.subckt replica_line ref vctrl band1 band0 pref pfb vdd vss

* Shaping element, fired through b by every reference edge
* e0 runs untuned in band 0, so its injection never fights a charged tuning node. It is reset by P1
* like a ring element: a reset from its own tap ended P0 before e1 had set at the slow reach points.
* The start pulse drives a as well as b, because a low holds m at vdd against the injection.
xstart ref b0 vdd vss start_pulse
xe0 b0 b0 p1 vss p0 vdd vss vss vdd vss coarse_element

* Timed elements, P1 to P5 are read
xe1 p0 vss p2 vss p1 vctrl band1 band0 vdd vss coarse_element
xe2 p1 vss p3 vss p2 vctrl band1 band0 vdd vss coarse_element
xe3 p2 vss p4 vss p3 vctrl band1 band0 vdd vss coarse_element
xe4 p3 vss p5 vss p4 vctrl band1 band0 vdd vss coarse_element
xe5 p4 vss p6 vss p5 vctrl band1 band0 vdd vss coarse_element

* Reset suppliers
* e6 must be reset like a ring element, so e7 follows it. Reset from its own tap, e6 pulsed too
* briefly at ff_cold and fired twice while P5 was still high.
xe6 p5 vss p7 vss p6 vctrl band1 band0 vdd vss coarse_element
xe7 p6 vss q7 vss p7 vctrl band1 band0 vdd vss coarse_element

* Two tap buffers on every node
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
xta7 p7 q7 vdd vss tap_buffer

* Ring node wires
xw_p0 p0 vss cparasitic c=2f
xw_p1 p1 vss cparasitic c=2f
xw_p2 p2 vss cparasitic c=2f
xw_p3 p3 vss cparasitic c=2f
xw_p4 p4 vss cparasitic c=2f
xw_p5 p5 vss cparasitic c=2f
xw_p6 p6 vss cparasitic c=2f
xw_p7 p7 vss cparasitic c=2f

* Phase detector wires
xw_pref pref vss cparasitic c=4f
xw_pfb pfb vss cparasitic c=4f
.ends

* Coarse ring, started through b of element 1
.subckt coarse_ring sel clr vctrl band1 band0 ph1 ph2 ph3 ph4 vdd vss

* Shaping element, untuned, holds b of element 1 until element 1 has set. It is reset from the
* dummy tap of n1, so n1 carries the same loads as every other ring node.
* A start pulse alone cannot empty t in band 3 at low vctrl while a is low and t's precharge is on.
* Its a is driven with b, as in the replica line.
xstart sel i0 vdd vss start_pulse
xe0 i0 i0 d1 clr b1 vdd vss vss vdd vss coarse_element
xw_b1 b1 vss cparasitic c=2f

* Four elements, each reset by the next
xe1 n4 b1 n2 clr n1 vctrl band1 band0 vdd vss coarse_element
xe2 n1 vss n3 clr n2 vctrl band1 band0 vdd vss coarse_element
xe3 n2 vss n4 clr n3 vctrl band1 band0 vdd vss coarse_element
xe4 n3 vss n1 clr n4 vctrl band1 band0 vdd vss coarse_element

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
