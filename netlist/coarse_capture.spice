* Coarse capture

.subckt coarse_capture stop open clr cnt_rn ph1 ph2 ph3 ph4 p2 p4 strobe1 ref sample
+ k1 kb1 k2 kb2 k3 kb3 k4 kb4 xb1 yb1 cxb0 cxb1 cyb0 cyb1 clk_ctl vdd vss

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
* counters take the phases after the delay cells, like fine_select, so strobe 1 follows their
* edges by the one-shot and its buffer alone.
xx0 xb1n p4 cnt_rn xb0 xb0n vdd vss tspc_dff
xx1 xb0 p4 cnt_rn xb1 xb1n vdd vss tspc_dff
xy0 yb1n p2 cnt_rn yb0 yb0n vdd vss tspc_dff
xy1 yb0 p2 cnt_rn yb1 yb1n vdd vss tspc_dff
xw10 xb0 vss cparasitic c=3f
xw11 xb1 vss cparasitic c=5f
xw12 yb0 vss cparasitic c=3f
xw13 yb1 vss cparasitic c=5f


* Capture the low bits on strobe 1
xcx0 xb0 strobe1 cnt_rn cxb0 ncxb0 vdd vss tspc_dff
xcx1 xb1 strobe1 cnt_rn cxb1 ncxb1 vdd vss tspc_dff
xcy0 yb0 strobe1 cnt_rn cyb0 ncyb0 vdd vss tspc_dff
xcy1 yb1 strobe1 cnt_rn cyb1 ncyb1 vdd vss tspc_dff
xw16 strobe1 vss cparasitic c=20f

* Divide ref_clk by four
xr0 rb1 ref vdd r0 rb0 vdd vss tspc_dff
xr1 r0 ref vdd clk_ctl rb1 vdd vss tspc_dff
xw17 clk_ctl vss cparasitic c=5f

.ends
