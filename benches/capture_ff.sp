* Capture flip-flop flip points in the coarse capture
.include netlist/coarse_capture.spice
.include benches/ring_phases.spice

* PH2 rises at tclock (Y's fourth count, b1 falls) and 400 ps later (fifth count, b0 rises)
.param tclock=0.6n
.param width=150p
.param tstrobe=0.85n
.param tend=1.6n

vdd vdd 0 {vdd}

* PH2 through a tap driver, with the fine stage's delay cell and p2's loads in the core
vph uph 0 pwl(0 0 {tclock} 0 {tclock+25p} {vdd} {tclock+25p+width} {vdd} {tclock+50p+width} 0
+ {tclock+400p} 0 {tclock+425p} {vdd} {tclock+425p+width} {vdd} {tclock+450p+width} 0)
rph uph nph 100
xtd nph ph2 vdd 0 tapdrv
xw_ph2 ph2 0 cparasitic c=8f
xdly ph2 p2 vdd 0 delay_cell
* Wires and fine_select's two stacks on p2
xw_p2 p2 0 cparasitic c=16f

* Strobe 1 as the fine STOP's buffer drives it, with the logic's pins
vst ust 0 pwl(0 0 {tstrobe} 0 {tstrobe+25p} {vdd})
rst ust nst 100
xone nst fstop vdd 0 logic_buf
xbstop fstop strobe1 vdd 0 logic_buf
xw_s1 strobe1 0 cparasitic c=10f
xp_s1 strobe1 0 cparasitic c=39f

* The capture with STOP and the X counter idle, the counters' clear released
vrn urn 0 {vdd}
rrn urn nrn 100
xrn nrn cnt_rn vdd 0 logic_buf
xcap 0 0 cnt_rn cnt_rn 0 ph2 0 0 p2 0 strobe1 0 sample
+ k1 kb1 k2 kb2 k3 kb3 k4 kb4 xb1 yb1 cxb0 cxb1 cyb0 cyb1 clk_div vdd 0 coarse_capture
xp_xb1 xb1 0 cparasitic c=20f
xp_yb1 yb1 0 cparasitic c=20f
xp_cyb0 cyb0 0 cparasitic c=3f
xp_cyb1 cyb1 0 cparasitic c=3f

* Y starts at its third count, {b1, b0} = 10, with its clock low
.ic v(xcap.yb1)={vdd} v(xcap.yb1n)=0 v(xcap.yb0)=0 v(xcap.yb0n)={vdd}
+ v(xcap.xy0.a)={vdd} v(xcap.xy0.x)={vdd} v(xcap.xy0.y)={vdd}
+ v(xcap.xy1.a)={vdd} v(xcap.xy1.x)={vdd} v(xcap.xy1.y)={vdd}

.save v(xcap.p2c) v(xcap.cap_clk) v(xcap.yb0) v(xcap.yb1) v(cyb0) v(cyb1)
.tran 0.5p {tend} 0 0.5p
.option noinit

* Both counts at the counter's clock, the capture clock, the data and what the capture kept
.meas tran clock4 when v(xcap.p2c)={vdd/2} rise=1
.meas tran clock5 when v(xcap.p2c)={vdd/2} rise=2
.meas tran capture when v(xcap.cap_clk)={vdd/2} rise=1
.meas tran b1_fall when v(xcap.yb1)={vdd/2} fall=1
.meas tran b0_rise when v(xcap.yb0)={vdd/2} rise=1
.meas tran captured_b1 find v(cyb1) at={tend-1p}
.meas tran captured_b0 find v(cyb0) at={tend-1p}
.end
