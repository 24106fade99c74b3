* Vernier ring periods against the replica line
.include netlist/coarse_ring.spice
.include netlist/vernier_core.spice

.param vtune={vdd}
.param band1v=0
.param band0v=0

* Supply, control voltage, band and enables
vdd vdd 0 {vdd}
vtune vctrl 0 {vtune}
vband1 band1 0 {band1v}
vband0 band0 0 {band0v}
vclear clr_source 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)
rclear clr_source clr 100
ven ring_en 0 {vdd}

* Reference, fine START and fine STOP through 100 ohm with real edges
vref ref_source 0 pulse(0 {vdd} 100p 25p 25p 175p 400p)
rref ref_source ref_pin 100
xin ref_pin ref vdd 0 io_buf
vstart start_source 0 pwl(0 0 0.6n 0 0.625n {vdd})
rstart start_source fstart 100
vstop stop_source 0 pwl(0 0 0.75n 0 0.775n {vdd})
rstop stop_source fstop 100

xline ref vctrl band1 band0 pref pfb vdd 0 replica_line
xcore fstart fstop ring_en clr vctrl band1 band0 s1 s2 s3 s4 f1 f2 f3 f4 vdd 0 vernier_core

* Phase detector inputs and the lead flags' tap loads
xpd_ref pref 0 cparasitic c=2f
xpd_fb pfb 0 cparasitic c=2f
xload_s1 s1 0 cparasitic c=12f
xload_s2 s2 0 cparasitic c=12f
xload_s3 s3 0 cparasitic c=12f
xload_s4 s4 0 cparasitic c=12f
xload_f1 f1 0 cparasitic c=12f
xload_f2 f2 0 cparasitic c=12f
xload_f3 f3 0 cparasitic c=12f
xload_f4 f4 0 cparasitic c=12f

.ic v(xline.p0)=0 v(xline.p1)=0 v(xline.p2)=0 v(xline.p3)=0 v(xline.p4)=0 v(xline.p5)=0 v(xline.p6)=0 v(xline.p7)=0

.save v(pref) v(pfb) v(s1) v(f1)
.tran 0.5p 3.4n 0 0.5p

* Replica P1 to P5: sixth and seventh pulses, paired by count
.meas tran t0a when v(pref)={vdd/2} rise=6
.meas tran t4a when v(pfb)={vdd/2} rise=6
.meas tran t0b when v(pref)={vdd/2} rise=7
.meas tran t4b when v(pfb)={vdd/2} rise=7
.meas tran t_replica_ps param='(t4a - t0a + t4b - t0b) / 8 * 1e12'

* Rings: one element is a quarter of a lap, laps 2 to 5
.meas tran f_first when v(f1)={vdd/2} rise=2
.meas tran f_last when v(f1)={vdd/2} rise=5
.meas tran t_fast_ps param='(f_last - f_first) / 12 * 1e12'
.meas tran s_first when v(s1)={vdd/2} rise=2
.meas tran s_last when v(s1)={vdd/2} rise=5
.meas tran t_slow_ps param='(s_last - s_first) / 12 * 1e12'
.end
