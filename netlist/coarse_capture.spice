* Coarse capture

.subckt coarse_capture stop open reopen rn cnt_rn ph1 ph2 ph3 ph4 strobe1 ref stop_s k1 k2 k3 k4 xb1 yb1
+ cxb0 cxb1 cyb0 cyb1 ck1 ck2 ck3 ck4 clk_ctl vdd vss

* Gate the STOP
xgate stop open reopen rn stop_s vdd vss stop_gate
xw1 stop_s vss cparasitic c=15f

* Sample the phases
xk1 ph1 stop_s k1 kb1 vdd vss sa_dff
xk2 ph2 stop_s k2 kb2 vdd vss sa_dff
xk3 ph3 stop_s k3 kb3 vdd vss sa_dff
xk4 ph4 stop_s k4 kb4 vdd vss sa_dff
xw2 k1 vss cparasitic c=5f
xw3 k2 vss cparasitic c=5f
xw4 k3 vss cparasitic c=5f
xw5 k4 vss cparasitic c=5f

* Count laps on PH4 (X) and PH2 (Y)
xx0 xb0b ph4 cnt_rn xb0 xb0b vdd vss tspc_dff
xx1 xb1b xb0b cnt_rn xb1 xb1b vdd vss tspc_dff
xy0 yb0b ph2 cnt_rn yb0 yb0b vdd vss tspc_dff
xy1 yb1b yb0b cnt_rn yb1 yb1b vdd vss tspc_dff
xw6 xb0b vss cparasitic c=2f
xw7 xb1b vss cparasitic c=2f
xw8 yb0b vss cparasitic c=2f
xw9 yb1b vss cparasitic c=2f
xw10 xb1 vss cparasitic c=5f
xw11 yb1 vss cparasitic c=5f

* Load PH1 and PH3 like the counted phases
xdummy1 vss ph1 vdd dq1 dqb1 vdd vss tspc_dff
xdummy3 vss ph3 vdd dq3 dqb3 vdd vss tspc_dff

* Capture on strobe 1
* Each capture reads the complement node and drives its port from qb, which
* is one stage faster than q and keeps the counter ripple short.
xcx0 xb0b strobe1 vdd ncxb0 cxb0 vdd vss tspc_dff
xcx1 xb1b strobe1 vdd ncxb1 cxb1 vdd vss tspc_dff
xcy0 yb0b strobe1 vdd ncyb0 cyb0 vdd vss tspc_dff
xcy1 yb1b strobe1 vdd ncyb1 cyb1 vdd vss tspc_dff
xck1 kb1 strobe1 vdd nck1 ck1 vdd vss tspc_dff
xck2 kb2 strobe1 vdd nck2 ck2 vdd vss tspc_dff
xck3 kb3 strobe1 vdd nck3 ck3 vdd vss tspc_dff
xck4 kb4 strobe1 vdd nck4 ck4 vdd vss tspc_dff
xw12 strobe1 vss cparasitic c=20f

* Divide ref_clk by four
xr0 rb0 ref vdd r0 rb0 vdd vss tspc_dff
xr1 rb1 rb0 vdd clk_ctl rb1 vdd vss tspc_dff
xw13 ref vss cparasitic c=5f
xw14 clk_ctl vss cparasitic c=5f

.ends
