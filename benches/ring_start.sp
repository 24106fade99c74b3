Coarse ring start, second START and stop
.param vtune={vdd}

.include netlist/coarse_ring.spice

* supplies
Vdd vdd 0 {vdd}
Vtune vctrl 0 {vtune}

* rn released at 0.5 ns and pulled low again at 6 ns
Vrn rnsrc 0 PWL(0 0 500p 0 525p {vdd} 6n {vdd} 6.025n 0)
Rrn rnsrc rnin 100
Xrn rnin rn vdd 0 io_buf

* START at 1 ns, a second one at 3.5 ns
Vstart startsrc 0 PULSE(0 {vdd} 1n 25p 25p 500p 2.5n)
Rstart startsrc startin 100
Xstart startin start vdd 0 io_buf

Xring start rn vctrl run gate_open ph1 ph2 ph3 ph4 vdd 0 coarse_ring

* phase loads of the capture
XCl1 ph1 0 cparasitic c=12f
XCl2 ph2 0 cparasitic c=12f
XCl3 ph3 0 cparasitic c=12f
XCl4 ph4 0 cparasitic c=12f

.save v(start) v(gate_open) v(ph1) v(ph2) v(ph3) v(ph4) v(vdd)
.tran 0.5p 7n

.control
set num_threads=1
run
meas tran supply find v(vdd) at=100p
let half = supply/2

* first start
meas tran start_edge when v(start)=$&half rise=1
meas tran ph1_first when v(ph1)=$&half rise=1
meas tran gate_edge when v(gate_open)=$&half rise=1
let first_ph1_ps = (ph1_first - start_edge)*1e12
let gate_open_ps = (gate_edge - start_edge)*1e12
print first_ph1_ps gate_open_ps

* period and width over three laps
meas tran ph1_r2 when v(ph1)=$&half rise=2
meas tran ph1_r5 when v(ph1)=$&half rise=5
meas tran ph1_f2 when v(ph1)=$&half fall=2
let period_ps = (ph1_r5 - ph1_r2)/3*1e12
let width_ps = (ph1_f2 - ph1_r2)*1e12
print period_ps width_ps

* second start must change nothing
meas tran ph1_a when v(ph1)=$&half rise=1 td=4.2n
meas tran ph1_b when v(ph1)=$&half rise=1 td=$&ph1_a
let late_period_ps = (ph1_b - ph1_a)*1e12
let phase_shift_ps = (ph1_a - ph1_first)*1e12 - late_period_ps*floor((ph1_a - ph1_first)/(ph1_b - ph1_a) + 0.5)
print late_period_ps phase_shift_ps

* stop with rn low
meas tran ph1_end max v(ph1) from=6.6n to=7n
meas tran ph2_end max v(ph2) from=6.6n to=7n
meas tran ph3_end max v(ph3) from=6.6n to=7n
meas tran ph4_end max v(ph4) from=6.6n to=7n
let stopped_max_v = max(max(ph1_end, ph2_end), max(ph3_end, ph4_end))
print stopped_max_v
.endc
.end
