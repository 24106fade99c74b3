* coarse ring lap against the replica line at one control voltage
.include netlist/coarse_ring.spice

.param vtune={vdd}

* Supply and control voltage, shared by ring and line
vdd vdd 0 {vdd}
vtune vctrl 0 {vtune}

* Reference through 100 ohm and the input buffer
vref ref_source 0 pulse(0 {vdd} 100p 25p 25p 175p 400p 8)
rref ref_source ref_pin 100
xin_ref ref_pin ref vdd 0 io_buf
xline ref vctrl pref pfb vdd 0 replica_line
xpd_ref pref 0 cparasitic c=2f
xpd_fb pfb 0 cparasitic c=2f

* Ring released by its clear, then started by the run level
vclr clr_source 0 pwl(0 {vdd} 150p {vdd} 175p 0)
rclr clr_source clr_pin 100
xin_clr clr_pin clr vdd 0 io_buf
vsel sel_source 0 pwl(0 0 300p 0 325p {vdd})
rsel sel_source sel_pin 100
xin_sel sel_pin sel vdd 0 io_buf
xring sel clr vctrl ph1 ph2 ph3 ph4 vdd 0 coarse_ring

* Phase taps loaded like the detector inputs
xw_ph1 ph1 0 cparasitic c=6f
xw_ph2 ph2 0 cparasitic c=6f
xw_ph3 ph3 0 cparasitic c=6f
xw_ph4 ph4 0 cparasitic c=6f

.ic v(xline.p0)=0 v(xline.p1)=0 v(xline.p2)=0 v(xline.p3)=0 v(xline.p4)=0 v(xline.p5)=0

.save v(pref) v(pfb) v(ph1)
.tran 0.5p 4.4n 0 0.5p

.control
set num_threads=1
run
wrdata ring_line.txt v(pref) v(pfb) v(ph1)
.endc
.end
