* Input paths: START pin to the ring's edges, STOP pin to the fine START, reference edge to the fine STOP
.include netlist/coarse_ring.spice
.include netlist/coarse_capture.spice
.param vtune=0.6
.param tstart=0.5n
.param interval=1.7n
.param tend={tstart + interval + 1.6n}

* Supply
vdd vdd 0 {vdd}
vss vss 0 0

* Pins through 100 ohm with 30 ps edges; the reference runs the control clock's divider as in the core
vref ref_source 0 pulse(0 {vdd} 0.1n 30p 30p 170p 400p)
rref ref_source ref 100
vstart start_source 0 pulse(0 {vdd} {tstart} 30p 30p 2n 20n)
rstart start_source start 100
vstop stop_source 0 pulse(0 {vdd} {tstart + interval} 30p 30p 1n 20n)
rstop stop_source stop 100

* Tuning held where the loop would hold it
vvctrl vctrl 0 {vtune}

* The logic's outputs, released before START as the control's ARM state does
vring ring_source 0 pwl(0 0 0.2n 0 0.23n {vdd})
rring ring_source ring_rn_l 100
vclr clr_source 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)
rclr clr_source stop_clr_l 100
xl_ring ring_rn_l ring_rn vdd vss logic_buf
xl_stop stop_clr_l stop_clr vdd vss logic_buf
xl_count ring_rn_l count_rn vdd vss logic_buf
xw_ring ring_rn vss cparasitic c=4f
xw_stop_clr stop_clr vss cparasitic c=4f
xw_count count_rn vss cparasitic c=8f

* Input buffers, one design for all three
xin_start start start_b vdd vss io_buf
xin_stop stop stop_b vdd vss io_buf
xin_ref ref ref_b vdd vss io_buf
xw_start start_b vss cparasitic c=3f
xw_stop stop_b vss cparasitic c=3f
xw_ref ref_b vss cparasitic c=6f

* START path: START latch and coarse ring, as in the core
xctl start_b ring_rn run ring_clr vdd vss ring_ctrl
xring run ring_clr vctrl ph1 ph2 ph3 ph4 vdd vss coarse_ring
xw_run run vss cparasitic c=6f
xw_ring_clr ring_clr vss cparasitic c=10f
xw_ph1 ph1 vss cparasitic c=8f
xw_ph2 ph2 vss cparasitic c=8f
xw_ph3 ph3 vss cparasitic c=8f
xw_ph4 ph4 vss cparasitic c=8f

* STOP path: STOP gate, samplers, lap counters and divider, as in the core
xcap stop_b run stop_clr count_rn ph1 ph2 ph3 ph4 p2 p4 strobe1 ref_b sample
+ k1 kb1 k2 kb2 k3 kb3 k4 kb4 xb1 yb1 cxb0 cxb1 cyb0 cyb1 clk_ctl vdd vss coarse_capture
xw_k1 k1 vss cparasitic c=4f
xw_k2 k2 vss cparasitic c=4f
xw_k3 k3 vss cparasitic c=4f
xw_k4 k4 vss cparasitic c=4f
xw_sample sample vss cparasitic c=6f
xw_p2 p2 vss cparasitic c=4f
xw_p4 p4 vss cparasitic c=4f

* Front of the fine stage: delayed phases and STOP, fine select, as in fine_stage
xd1 ph1 p1 vdd vss delay_cell
xd2 ph2 p2 vdd vss delay_cell
xd3 ph3 p3 vdd vss delay_cell
xd4 ph4 p4 vdd vss delay_cell
xds sample stop_d vdd vss delay_cell
xw1 p1 vss cparasitic c=3f
xw2 p2 vss cparasitic c=3f
xw3 p3 vss cparasitic c=3f
xw4 p4 vss cparasitic c=3f
xw11 p1 vss cparasitic c=4f
xw13 p3 vss cparasitic c=4f
xw5 stop_d vss cparasitic c=3f
xsel p1 p2 p3 p4 k1 kb1 k2 kb2 k3 kb3 k4 kb4 sample stop_d fstart fstop vdd vss fine_select
xw6 fstart vss cparasitic c=5f
xw7 fstop vss cparasitic c=5f

* The Vernier rings' start pulses and the one-shot buffers, as the fine stage loads the one-shots
xload_s fstart sbn vdd vss start_pulse
xload_f fstop fbn vdd vss start_pulse
xw_sbn sbn vss cparasitic c=3f
xw_fbn fbn vss cparasitic c=3f
xbstop fstop strobe1 vdd vss logic_buf
xbstart fstart hit vdd vss logic_buf
xw9 strobe1 vss cparasitic c=10f
xw10 hit vss cparasitic c=10f
xdummy hit vss cparasitic c=20f

.tran 0.5p {tend} 0 0.5p
.save v(start) v(stop) v(ph1) v(ph2) v(ph3) v(ph4) v(sample) v(fstart) v(fstop)

.control
run
wrdata paths.txt v(start) v(stop) v(ph1) v(ph2) v(ph3) v(ph4) v(sample) v(fstart) v(fstop)
.endc
.end
