* Lap capture with the real counters, strobe path and loads
.include netlist/coarse_capture.spice
.include netlist/vernier_core.spice
.include netlist/fine_stage.spice
.include benches/ring_phases.spice

* The ring's first edge (PH1) comes one tap driver after tstart; width is a phase pulse's flat top
.param tstart=0.2n
.param tstop=1.2n
.param tend=2.4n
.param width=125p
.param vtune=0.58

vdd vdd 0 {vdd}
vtune vctrl 0 {vtune}

* Ring phases 100 ps apart through tap drivers
xring ph1 ph2 ph3 ph4 vdd 0 ring_phases tstart={tstart} width={width}

* STOP through its input buffer, gate open from START, logic outputs through logic_buf
vstop ustop 0 pwl(0 0 {tstop} 0 {tstop+30p} {vdd})
rstop ustop nstop 100
xin nstop stop_b vdd 0 io_buf
vrun urun 0 pwl(0 0 0.3n 0 0.33n {vdd})
rrun urun run 100
vclr uclr 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)
rclr uclr nclr 100
xl_stop nclr stop_clr vdd 0 logic_buf
xl_fine nclr fine_clr vdd 0 logic_buf
vcnt ucnt 0 pwl(0 0 0.2n 0 0.23n {vdd})
rcnt ucnt ncnt 100
xl_count ncnt count_rn vdd 0 logic_buf

* The capture and the fine stage as the core connects them
xcap stop_b run stop_clr count_rn ph1 ph2 ph3 ph4 p2 p4 strobe1 0 sample
+ k1 kb1 k2 kb2 k3 kb3 k4 kb4 xb1 yb1 cxb0 cxb1 cyb0 cyb1 clk_div vdd 0 coarse_capture
xfine ph1 ph2 ph3 ph4 k1 kb1 k2 kb2 k3 kb3 k4 kb4 sample fine_clr vctrl p2 p4 hit strobe1 strobe2
+ laps0 laps1 laps2 pat1 pat2 pat3 halt vdd 0 fine_stage

* The core's wires and the logic's pins on these nets
xw_stop stop_b 0 cparasitic c=3f
xw_run run 0 cparasitic c=6f
xw_stop_clr stop_clr 0 cparasitic c=4f
xw_fine fine_clr 0 cparasitic c=20f
xw_count count_rn 0 cparasitic c=8f
xw_ph1 ph1 0 cparasitic c=8f
xw_ph2 ph2 0 cparasitic c=8f
xw_ph3 ph3 0 cparasitic c=8f
xw_ph4 ph4 0 cparasitic c=8f
xp_strobe1 strobe1 0 cparasitic c=39f
xp_strobe2 strobe2 0 cparasitic c=42f
xp_xb1 xb1 0 cparasitic c=20f
xp_yb1 yb1 0 cparasitic c=20f
xp_hit hit 0 cparasitic c=1.6f
xp_halt halt 0 cparasitic c=1.6f
xp_k1 k1 0 cparasitic c=7f
xp_k2 k2 0 cparasitic c=7f
xp_k3 k3 0 cparasitic c=7f
xp_k4 k4 0 cparasitic c=7f
xp_cxb0 cxb0 0 cparasitic c=3f
xp_cxb1 cxb1 0 cparasitic c=3f
xp_cyb0 cyb0 0 cparasitic c=3f
xp_cyb1 cyb1 0 cparasitic c=3f
xw_sample sample 0 cparasitic c=6f
xw_p2 p2 0 cparasitic c=4f
xw_p4 p4 0 cparasitic c=4f

.save v(ph1) v(ph2) v(ph3) v(ph4) v(xcap.p2c) v(xcap.p4c) v(sample) v(xcap.cap_clk)
.save v(xcap.xb0) v(xcap.xb1) v(xcap.yb0) v(xcap.yb1) v(cxb0) v(cxb1) v(cyb0) v(cyb1)
.tran 0.5p {tend} 0 0.5p

.control
set num_threads=1
run
wrdata lap_capture.txt v(ph1) v(ph2) v(ph3) v(ph4) v(xcap.p2c) v(xcap.p4c) v(sample) v(xcap.cap_clk)
+ v(xcap.xb0) v(xcap.xb1) v(xcap.yb0) v(xcap.yb1) v(cxb0) v(cxb1) v(cyb0) v(cyb1)
.endc
.end
