* Fine stage

.subckt fine_stage ph1 ph2 ph3 ph4 k1 kb1 k2 kb2 k3 kb3 k4 kb4 sample clr vctrl p2 p4 hit strobe1 strobe2
+ laps0 laps1 laps2 pat1 pat2 pat3 halt vdd vss

* Delay the phases and the STOP alike
xd1 ph1 p1 vdd vss delay_cell
xd2 ph2 p2 vdd vss delay_cell
xd3 ph3 p3 vdd vss delay_cell
xd4 ph4 p4 vdd vss delay_cell
xds sample stop_d vdd vss delay_cell
xw1 p1 vss cparasitic c=3f
xw2 p2 vss cparasitic c=3f
xw3 p3 vss cparasitic c=3f
xw4 p4 vss cparasitic c=3f

* Load PH1 and PH3 like PH2 and PH4, which also clock two counter flip-flops
xw11 p1 vss cparasitic c=4f
xw13 p3 vss cparasitic c=4f
xw5 stop_d vss cparasitic c=3f

* Steer the reference edge into the one-shots
xsel p1 p2 p3 p4 k1 kb1 k2 kb2 k3 kb3 k4 kb4 sample stop_d fstart fstop vdd vss fine_select
xw6 fstart vss cparasitic c=5f
xw7 fstop vss cparasitic c=5f

* Vernier pair
xcore fstart fstop ring_en clr vctrl s1 s2 s3 s4 f1 f2 f3 f4 f1c f2c f3c f4c vdd vss vernier_core
xw8 ring_en vss cparasitic c=5f

* Lead flags, read by samplers clocked through a gate matched to the flag's set path
xflag1 s1 f1 flag1 vdd vss lead_flag
xflag2 s2 f2 flag2 vdd vss lead_flag
xflag3 s3 f3 flag3 vdd vss lead_flag
xflag4 s4 f4 flag4 vdd vss lead_flag
xgate1 f1 fclk1 vdd vss lead_gate
xgate2 f2 fclk2 vdd vss lead_gate
xgate3 f3 fclk3 vdd vss lead_gate
xgate4 f4 fclk4 vdd vss lead_gate
xlead1 flag1 fclk1 lead1 leadb1 vdd vss sa_dff
xlead2 flag2 fclk2 lead2 leadb2 vdd vss sa_dff
xlead3 flag3 fclk3 lead3 leadb3 vdd vss sa_dff
xlead4 flag4 fclk4 lead4 leadb4 vdd vss sa_dff

* Count laps and the catch-up pattern, from the second fast taps
xcnt f1c f2c f3c f4c lead1 lead2 lead3 lead4 clr laps0 laps1 laps2 pat1 pat2 pat3 halt ring_en strobe2
+ vdd vss fine_counter

* Buffer both one-shot outputs alike
* The hit buffer carries a dummy equal to the capture clock buffer on strobe 1.
xbstop fstop strobe1 vdd vss logic_buf
xbstart fstart hit vdd vss logic_buf
xw9 strobe1 vss cparasitic c=10f
xw10 hit vss cparasitic c=10f
xdummy hit vss cparasitic c=4f

.ends
