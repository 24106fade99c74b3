* Coarse capture

.subckt coarse_capture stop open clr cnt_rn ph1 ph2 ph3 ph4 p2 p4 strobe1 ref sample
+ k1 kb1 k2 kb2 k3 kb3 k4 kb4 xb1_l yb1_l cxb0 cxb1 cyb0 cyb1 clk_ctl vdd vss

* Gate the STOP
xgate stop open clr stop_s vdd vss stop_gate
xw1 stop_s vss cparasitic c=4f

* Sample the phases
* The samplers' clock is also the fine START reference, so the residue is measured from the
* sampling instant and not from the gate's output.
xclk stop_s sample vdd vss logic_buf
xw18 sample vss cparasitic c=8f
xk1 ph1 sample k1 kb1 vdd vss sa_dff
xk2 ph2 sample k2 kb2 vdd vss sa_dff
xk3 ph3 sample k3 kb3 vdd vss sa_dff
xk4 ph4 sample k4 kb4 vdd vss sa_dff
xw2 k1 vss cparasitic c=5f
xw3 k2 vss cparasitic c=5f
xw4 k3 vss cparasitic c=5f
xw5 k4 vss cparasitic c=5f
xw6 kb1 vss cparasitic c=5f
xw7 kb2 vss cparasitic c=5f
xw8 kb3 vss cparasitic c=5f
xw9 kb4 vss cparasitic c=5f

* Count laps on PH4 (X) and PH2 (Y), two-bit Johnson counts
* Both bits share the phase as clock, so one bit changes per lap after one clock to q. The
* counters take the phases through delay cells like fine_select's, so strobe 1 follows their
* edges by about the one-shot and its buffer.
* Each counter has a delay cell of its own: a cell that also drives fine_select's stacks gives a
* pulse of about 0.95 V at tt, in which a TSPC stage does not finish its evaluation.
xdy ph2 p2c vdd vss delay_cell
xdx ph4 p4c vdd vss delay_cell
xw20 p2c vss cparasitic c=3f
xw21 p4c vss cparasitic c=3f
xx0 xb1n p4c cnt_rn xb0 xb0n vdd vss tspc_dff
xx1 xb0 p4c cnt_rn xb1 xb1n vdd vss tspc_dff
xy0 yb1n p2c cnt_rn yb0 yb0n vdd vss tspc_dff
xy1 yb0 p2c cnt_rn yb1 yb1n vdd vss tspc_dff
xw10 xb0 vss cparasitic c=3f
xw11 xb1 vss cparasitic c=5f
xw12 yb0 vss cparasitic c=3f
xw13 yb1 vss cparasitic c=5f

* Keep the fine stage's timing
* fine_select's branches and N_offset were timed with the counters' clock pins on p2 and p4 (17 fF
* each), so dummies hold those loads. PH1 and PH3 carry a dummy equal to the counters' delay cell input.
xdl2 p2 vss cparasitic c=17f
xdl4 p4 vss cparasitic c=17f
xdl1 ph1 vss cparasitic c=3f
xdl3 ph3 vss cparasitic c=3f

* Tap b1 for the logic's upper count
* The seven clock pins of the upper count would slow b1's fall into the capture's setup, so b1 drives them
* through a tap buffer.
xtx xb1 xb1_l vdd vss tap_buffer
xty yb1 yb1_l vdd vss tap_buffer
xw14 xb1_l vss cparasitic c=3f
xw15 yb1_l vss cparasitic c=3f

* Capture the low bits on strobe 1
* The capture clock has its own buffer, so its edge is sharp and it comes one buffer after strobe 1, inside
* the window that the counters' clock to q and the capture's setup and hold leave. The buffer is io_buf's
* design: logic_buf's wide output stage put the clock 18 ps later and left 56 ps of hold at tt.
xcclk strobe1 cap_clk vdd vss io_buf
xw16 strobe1 vss cparasitic c=20f
xw19 cap_clk vss cparasitic c=5f
xcx0 xb0 cap_clk cnt_rn cxb0 ncxb0 vdd vss tspc_dff
xcx1 xb1 cap_clk cnt_rn cxb1 ncxb1 vdd vss tspc_dff
xcy0 yb0 cap_clk cnt_rn cyb0 ncyb0 vdd vss tspc_dff
xcy1 yb1 cap_clk cnt_rn cyb1 ncyb1 vdd vss tspc_dff

* Divide ref_clk by four
xr0 rb1 ref vdd r0 rb0 vdd vss tspc_dff
xr1 r0 ref vdd clk_ctl rb1 vdd vss tspc_dff
xw17 clk_ctl vss cparasitic c=5f

.ends
