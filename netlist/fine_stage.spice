* Fine stage

.subckt fine_stage ph1 ph2 ph3 ph4 k1 k2 k3 k4 stop_s clr vctrl fine_start strobe1 strobe2
+ laps0 laps1 laps2 pat1 pat2 pat3 halt vdd vss

* Delay the phases and the STOP alike
xd1 ph1 p1 vdd vss delay_cell
xd2 ph2 p2 vdd vss delay_cell
xd3 ph3 p3 vdd vss delay_cell
xd4 ph4 p4 vdd vss delay_cell
xds stop_s stop_d vdd vss delay_cell
xw1 p1 vss cparasitic c=2f
xw2 p2 vss cparasitic c=2f
xw3 p3 vss cparasitic c=2f
xw4 p4 vss cparasitic c=2f
xw5 stop_d vss cparasitic c=2f

* Select the reference edge
xsel p1 p2 p3 p4 k1 k2 k3 k4 stop_d clr fstart fstop vdd vss fine_select
xw6 fstart vss cparasitic c=5f
xw7 fstop vss cparasitic c=5f

* Vernier pair
xcore fstart fstop ring_en clr vctrl s1 s2 s3 s4 f1 f2 f3 f4 vdd vss vernier_core
xw8 s1 vss cparasitic c=4f
xw9 s2 vss cparasitic c=4f
xw10 s3 vss cparasitic c=4f
xw11 s4 vss cparasitic c=4f
xw12 f1 vss cparasitic c=4f
xw13 f2 vss cparasitic c=4f
xw14 f3 vss cparasitic c=4f
xw15 f4 vss cparasitic c=4f
xw16 ring_en vss cparasitic c=10f

* Sample the leads
xl1 s1 f1 lead1 leadb1 vdd vss sa_dff
xl2 s2 f2 lead2 leadb2 vdd vss sa_dff
xl3 s3 f3 lead3 leadb3 vdd vss sa_dff
xl4 s4 f4 lead4 leadb4 vdd vss sa_dff
xw17 lead1 vss cparasitic c=2f
xw18 lead2 vss cparasitic c=2f
xw19 lead3 vss cparasitic c=2f
xw20 lead4 vss cparasitic c=2f

* Count laps and catch-up pattern
xcnt f1 f2 f3 f4 lead1 lead2 lead3 lead4 clr laps0 laps1 laps2 pat1 pat2 pat3 halt ring_en strobe2
+ vdd vss fine_counter

* Buffer both one-shot outputs alike
* The hit buffer carries a dummy equal to the eight capture clocks on strobe 1, so
* fstart and fstop see the same buffer and the same edge.
xbstop fstop strobe1 vdd vss logic_buf
xbstart fstart fine_start vdd vss logic_buf
xw21 strobe1 vss cparasitic c=15f
xw22 fine_start vss cparasitic c=15f
xdummy fine_start vss cparasitic c=40f

.ends
