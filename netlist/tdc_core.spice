* teal-vernier core

* The conversion control drives the *_l ports through logic_buf and reads every other
* logic-side port through its bridges.
.subckt tdc_core start stop ref en ring_rn_l stop_clr_l fine_clr_l count_rn_l
+ clk_ctl run hit halt strobe1 strobe2 xb1 yb1 cxb0 cxb1 cyb0 cyb1 k1 k2 k3 k4
+ laps0 laps1 laps2 pat1 pat2 pat3 vctrl vdd vss

* Input buffers, one design for all three
xin_start start start_b vdd vss io_buf
xin_stop stop stop_b vdd vss io_buf
xin_ref ref ref_b vdd vss io_buf
xw_start start_b vss cparasitic c=3f
xw_stop stop_b vss cparasitic c=3f
xw_ref ref_b vss cparasitic c=6f

* Logic outputs into the analog core
xl_ring ring_rn_l ring_rn vdd vss logic_buf
xl_stop stop_clr_l stop_clr vdd vss logic_buf
xl_fine fine_clr_l fine_clr vdd vss logic_buf
xl_count count_rn_l count_rn vdd vss logic_buf
xw_ring ring_rn vss cparasitic c=4f
xw_stop_clr stop_clr vss cparasitic c=4f
xw_fine fine_clr vss cparasitic c=20f
xw_count count_rn vss cparasitic c=8f

* START latch, coarse ring and DLL
xctl start_b ring_rn run ring_clr vdd vss ring_ctrl
xring run ring_clr vctrl_r ph1 ph2 ph3 ph4 vdd vss coarse_ring
xdll ref_b en vctrl pref pfb vdd vss dll
xw_run run vss cparasitic c=6f
xw_ring_clr ring_clr vss cparasitic c=10f
xw_vctrl vctrl vss cparasitic c=10f

* The rings' tuning voltage: vctrl through a low-pass of about 10 ns, so that neither the pump's pulses
* (about 20 mV of ripple at the integrator's output each reference period) nor the tuning switches' charge
* when the coarse and Vernier rings start and stop (which moved vctrl by up to 86 mV during a fine
* conversion) reach the rings at full size. The rings draw no DC current, so vctrl_r is vctrl at DC; the
* replica line stays on vctrl, inside the loop.
* About 5 kOhm, for a corner of about 16 MHz with the capacitor
xrf vctrl vctrl_r vss rhigh w=0.5u l=2u m=1 b=0
* About 2 pF: the rings' switching charge moves it by about 12 mV (0.5 pF with 20 kOhm took the OTA's
* phase margin at tt and -20 C to 56.5 deg)
xcr vctrl_r vss cap_cmim w=36u l=36u m=1
xw_vctrl_r vctrl_r vss cparasitic c=30f
xw_ph1 ph1 vss cparasitic c=8f
xw_ph2 ph2 vss cparasitic c=8f
xw_ph3 ph3 vss cparasitic c=8f
xw_ph4 ph4 vss cparasitic c=8f

* STOP gate, phase samplers, lap counters and divider
xcap stop_b run stop_clr count_rn ph1 ph2 ph3 ph4 p2 p4 strobe1 ref_b sample
+ k1 kb1 k2 kb2 k3 kb3 k4 kb4 xb1 yb1 cxb0 cxb1 cyb0 cyb1 clk_div vdd vss coarse_capture

* Clock buffer of the control clock
xclk clk_div clk_ctl vdd vss logic_buf
xw_clk_div clk_div vss cparasitic c=4f

* Pins that the logic's inputs load, from the kit's Liberty at typical: 2.8 fF a clock pin, 1.55 fF a data
* pin, about 3 fF a gate input of the code arithmetic
* 56 flip-flops on the control clock and 20 fF of clock wire
xp_clk clk_ctl vss cparasitic c=177f
* 14 capture flip-flops on each strobe, and the strobe 2 flag on strobe 2
xp_strobe1 strobe1 vss cparasitic c=39f
xp_strobe2 strobe2 vss cparasitic c=42f
* The seven flip-flops of each upper lap count
xp_xb1 xb1 vss cparasitic c=20f
xp_yb1 yb1 vss cparasitic c=20f
* Synchroniser inputs
xp_run run vss cparasitic c=1.6f
xp_hit hit vss cparasitic c=1.6f
xp_halt halt vss cparasitic c=1.6f
* Code arithmetic inputs
xp_k1 k1 vss cparasitic c=3f
xp_k2 k2 vss cparasitic c=3f
xp_k3 k3 vss cparasitic c=3f
xp_k4 k4 vss cparasitic c=3f
xp_cxb0 cxb0 vss cparasitic c=3f
xp_cxb1 cxb1 vss cparasitic c=3f
xp_cyb0 cyb0 vss cparasitic c=3f
xp_cyb1 cyb1 vss cparasitic c=3f
xw_k1 k1 vss cparasitic c=4f
xw_k2 k2 vss cparasitic c=4f
xw_k3 k3 vss cparasitic c=4f
xw_k4 k4 vss cparasitic c=4f
xw_sample sample vss cparasitic c=6f
xw_p2 p2 vss cparasitic c=4f
xw_p4 p4 vss cparasitic c=4f

* Fine stage
xfine ph1 ph2 ph3 ph4 k1 kb1 k2 kb2 k3 kb3 k4 kb4 sample fine_clr vctrl_r p2 p4 hit strobe1 strobe2
+ laps0 laps1 laps2 pat1 pat2 pat3 halt vdd vss fine_stage
.ends
