* replica line delay
.include netlist/coarse_ring.spice

.param vtune={vdd}

* Supply and control voltage
vdd vdd 0 {vdd}
vtune vctrl 0 {vtune}

* Reference through 100 ohm and the input buffer
vref ref_source 0 pulse(0 {vdd} 100p 25p 25p 175p 400p)
rref ref_source ref_pin 100
xin ref_pin ref vdd 0 io_buf

xline ref vctrl pref pfb vdd 0 replica_line

* Phase detector inputs
xpd_ref pref 0 cparasitic c=2f
xpd_fb pfb 0 cparasitic c=2f

.save v(pref) v(pfb)
.tran 0.5p 3.3n 0 0.5p

* Sixth and seventh pulses, paired by count
.meas tran t0a when v(pref)={vdd/2} rise=6
.meas tran t4a when v(pfb)={vdd/2} rise=6
.meas tran t0b when v(pref)={vdd/2} rise=7
.meas tran t4b when v(pfb)={vdd/2} rise=7
.meas tran line_ps param='(t4a - t0a + t4b - t0b) / 2 * 1e12'
.end
