Coarse ring start from idle
.include netlist/coarse_ring.spice

.param vtune={vdd/2}
.param band1v={vdd}
.param band0v={vdd}

* Supply, control voltage in mid-range and band 3, where t carries the most charge
vdd vdd 0 {vdd}
vtune vctrl 0 {vtune}
vband1 band1 0 {band1v}
vband0 band0 0 {band0v}

* Clear released at 100 ps, sel rises at 300 ps
vclr clrsrc 0 pwl(0 {vdd} 100p {vdd} 125p 0)
rclr clrsrc clr 100
vsel selsrc 0 pwl(0 0 300p 0 325p {vdd})
rsel selsrc sel 100

xring sel clr vctrl band1 band0 ph1 ph2 ph3 ph4 vdd 0 coarse_ring

* Phase loads of the capture
xload1 ph1 0 cparasitic c=12f
xload2 ph2 0 cparasitic c=12f
xload3 ph3 0 cparasitic c=12f
xload4 ph4 0 cparasitic c=12f

.save v(ph1) v(ph2) v(vdd)
.tran 0.5p 9n 0 0.5p

.control
set num_threads=1
run
meas tran supply find v(vdd) at=50p
let half = supply/2

* Element delay over E3, E4 and E1, first and tenth lap
* Leave out the pass of E2, because its input is the injected edge of y1, which is slower than a ring edge.
meas tran first2 when v(ph2)=$&half rise=1
meas tran first1 when v(ph1)=$&half rise=2
meas tran tenth2 when v(ph2)=$&half rise=10
meas tran tenth1 when v(ph1)=$&half rise=11
let first_pass_ps = (first1 - first2) / 3 * 1e12
let steady_pass_ps = (tenth1 - tenth2) / 3 * 1e12
let first_over_steady = first_pass_ps / steady_pass_ps

* First lap from the injected edge, tenth lap and pulse width at PH1
meas tran rise1 when v(ph1)=$&half rise=1
meas tran rise2 when v(ph1)=$&half rise=2
meas tran rise10 when v(ph1)=$&half rise=10
meas tran rise11 when v(ph1)=$&half rise=11
meas tran fall10 when v(ph1)=$&half fall=10
let first_lap_ps = (rise2 - rise1) * 1e12
let lap_ps = (rise11 - rise10) * 1e12
let width_ps = (fall10 - rise10) * 1e12
print first_pass_ps steady_pass_ps first_over_steady first_lap_ps lap_ps width_ps
.endc
.end
