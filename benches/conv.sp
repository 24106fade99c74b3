* whole-circuit conversion
.include netlist/coarse_ring.spice
.include netlist/dll.spice
.include netlist/coarse_capture.spice
.include netlist/vernier_core.spice
.include netlist/fine_stage.spice
.include netlist/tdc_core.spice

.param tflop=0.29n
.param tstart=4n
.param tstop=20n

* Supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 0.2n 0 0.23n {vdd})

* Pins through 100 ohm with 30 ps edges
vref ref_source 0 pulse(0 {vdd} 0.1n 30p 30p 170p 400p)
rref ref_source ref 100
vstart start_source 0 pulse(0 {vdd} {tstart} 30p 30p 2n 200n)
rstart start_source start 100
vstop stop_source 0 pwl(0 0 @stop_wave@)
rstop stop_source stop 100

xcore start stop ref en ring_rn_l stop_clr_l fine_clr_l count_rn_l
+ clk_ctl run hit halt strobe1 strobe2 xb1 yb1 cxb0 cxb1 cyb0 cyb1 k1 k2 k3 k4
+ laps0 laps1 laps2 pat1 pat2 pat3 vctrl vdd 0 tdc_core

* Conversion control, co-simulated
ain [clk_ctl rst_n run hit halt strobe1 strobe2 xb1 yb1 cxb0 cxb1 cyb0 cyb1 k1 k2 k3 k4 laps0 laps1 laps2 pat1 pat2 pat3]
+ [d_clk d_rst_n d_run d_hit d_halt d_strobe1 d_strobe2 d_xb1 d_yb1 d_xb0c d_xb1c d_yb0c d_yb1c d_k1 d_k2 d_k3 d_k4
+ d_laps0 d_laps1 d_laps2 d_pat1 d_pat2 d_pat3] to_logic
* The band search's sign input is unused once the search is taken as done
aline_short [vss_logic] [d_line_short] to_logic
vss_logic vss_logic 0 0
actl [d_clk d_rst_n d_run d_hit d_halt d_strobe1 d_strobe2 d_xb1 d_yb1 d_xb0c d_xb1c d_yb0c d_yb1c d_k1 d_k2 d_k3 d_k4
+ d_laps0 d_laps1 d_laps2 d_pat1 d_pat2 d_pat3 d_line_short]
+ [d_ring_rn d_stop_clr d_fine_clr d_count_rn
+ code0_12 code0_11 code0_10 code0_9 code0_8 code0_7 code0_6 code0_5 code0_4 code0_3 code0_2 code0_1 code0_0
+ code1_12 code1_11 code1_10 code1_9 code1_8 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ valid0 valid1 error0 error1 busy d_band0 d_band1 d_hold d_preset locked] control
aout [d_ring_rn d_stop_clr d_fine_clr d_count_rn] [ring_rn_l stop_clr_l fine_clr_l count_rn_l] from_logic
* The bench's own probe of the valid flags, so that the run ends once the last code is valid
aprobe [valid0 valid1] [probe_valid0 probe_valid1] from_logic

* Bridges carry the kit's flop delay at the corner
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={tflop} fall_delay={tflop})
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model control d_cosim(simulation="ivlng" sim_args=["@vvp@"] delay=1e-12)

* Start the loop running at its own lock: every node of the DLL (capacitors' inner nodes too) where a run of
* the loop left it, held at the locked vctrl for ten reference periods and then free for 24 ns, at this
* reference phase, with the replica line carrying its pulse (loop_running.sp). These are held while ngspice
* finds the operating point
* of everything else: gmin and source stepping fail on the whole core and its transient operating point
* converges, so the logic and the rings start settled.
.ic @loop_ic@

.save v(start) v(stop) i(vdd) v(vctrl) v(xcore.vctrl_r) v(xcore.ph1) v(xcore.ph2) v(xcore.ph3) v(xcore.ph4)
.save v(xcore.sample) v(xcore.xfine.fstart) v(xcore.xfine.fstop) v(probe_valid0) v(probe_valid1)
.save v(xcore.xfine.s1) v(xcore.xfine.s2) v(xcore.xfine.s3) v(xcore.xfine.s4)
.save v(xcore.xfine.f1) v(xcore.xfine.f2) v(xcore.xfine.f3) v(xcore.xfine.f4)
.tran 0.5p {tstop} 0 0.5p

.control
stop when v(@last_valid@) > @half_vdd@
run
wrdata pins.txt v(start) v(stop) i(vdd) v(vctrl)
wrdata tuning.txt v(vctrl) v(xcore.vctrl_r)
wrdata phases.txt v(xcore.ph1) v(xcore.ph2) v(xcore.ph3) v(xcore.ph4)
wrdata vernier.txt v(xcore.xfine.s1) v(xcore.xfine.s2) v(xcore.xfine.s3) v(xcore.xfine.s4) v(xcore.xfine.f1) v(xcore.xfine.f2) v(xcore.xfine.f3) v(xcore.xfine.f4)
wrdata oneshots.txt v(xcore.sample) v(xcore.xfine.fstart) v(xcore.xfine.fstop)
eprvcd d_laps0 d_laps1 d_laps2 d_pat1 d_pat2 d_pat3 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8 code0_9 code0_10 code0_11 code0_12 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9 code1_10 code1_11 code1_12 valid0 valid1 error0 error1 busy > codes.vcd
.endc
.end
