* replica line delay
.include netlist/coarse_ring.spice

.param vtune={vdd}
.param band1v=0
.param band0v=0

* Supply, control voltage and band
vdd vdd 0 {vdd}
vtune vctrl 0 {vtune}
vband1 band1 0 {band1v}
vband0 band0 0 {band0v}

* Reference through 100 ohm and the input buffer
vref ref_source 0 pulse(0 {vdd} 100p 25p 25p 175p 400p)
rref ref_source ref_pin 100
xin ref_pin ref vdd 0 io_buf

xline ref vctrl band1 band0 pref pfb vdd 0 replica_line

* Phase detector inputs
xpd_ref pref 0 cparasitic c=2f
xpd_fb pfb 0 cparasitic c=2f

.ic v(xline.p0)=0 v(xline.p1)=0 v(xline.p2)=0 v(xline.p3)=0 v(xline.p4)=0 v(xline.p5)=0 v(xline.p6)=0 v(xline.p7)=0

.save v(pref) v(pfb)
.tran 0.5p 1.5n 0 0.5p

* Second pulse, paired by count: P1 to P5
.meas tran t1 when v(pref)={vdd/2} rise=2
.meas tran t5 when v(pfb)={vdd/2} rise=2
.meas tran line_ps param='(t5 - t1) * 1e12'
.end
