* replica line delay
.include netlist/coarse_ring.spice

.param vtune={vdd}

* Supply and control voltage
vdd vdd 0 {vdd}
vtune vctrl 0 {vtune}

* Reference through 100 ohm and the input buffer
vref ref_source 0 pulse(0 {vdd} 200p 25p 25p 175p 400p)
rref ref_source ref_pin 100
xin ref_pin ref vdd 0 io_buf

xline ref vctrl pref pfb vdd 0 replica_line

* Start with every ring node low
.ic v(xline.p0)=0 v(xline.p1)=0 v(xline.p2)=0 v(xline.p3)=0 v(xline.p4)=0 v(xline.p5)=0 v(xline.p6)=0 v(xline.p7)=0 v(xline.p8)=0

.save v(pref) v(pfb)
.tran 0.5p 2.8n 0 0.5p

* Third and fourth pulses, after the line has settled
* The k-th edge at the output belongs to the k-th at the input, even for a line longer than a period.
.meas tran t0a when v(pref)={vdd/2} rise=3
.meas tran t4a when v(pfb)={vdd/2} rise=3
.meas tran t0b when v(pref)={vdd/2} rise=4
.meas tran t4b when v(pfb)={vdd/2} rise=4
.meas tran line_ps param='(t4a - t0a + t4b - t0b) / 2 * 1e12'
.end
