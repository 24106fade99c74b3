* replica line over ten reference periods
.include netlist/coarse_ring.spice

.param vtune={vdd}

* Supply and control voltage
vdd vdd 0 {vdd}
vtune vctrl 0 {vtune}

* Ten reference pulses through 100 ohm and the input buffer
vref ref_source 0 pwl(0 0 100p 0 125p {vdd} 300p {vdd} 325p 0
+ 500p 0 525p {vdd} 700p {vdd} 725p 0 900p 0 925p {vdd} 1100p {vdd} 1125p 0
+ 1300p 0 1325p {vdd} 1500p {vdd} 1525p 0 1700p 0 1725p {vdd} 1900p {vdd} 1925p 0
+ 2100p 0 2125p {vdd} 2300p {vdd} 2325p 0 2500p 0 2525p {vdd} 2700p {vdd} 2725p 0
+ 2900p 0 2925p {vdd} 3100p {vdd} 3125p 0 3300p 0 3325p {vdd} 3500p {vdd} 3525p 0
+ 3700p 0 3725p {vdd} 3900p {vdd} 3925p 0)
rref ref_source ref_pin 100
xin ref_pin ref vdd 0 io_buf

xline ref vctrl pref pfb vdd 0 replica_line

* Phase detector inputs
xpd_ref pref 0 cparasitic c=2f
xpd_fb pfb 0 cparasitic c=2f

.save v(pref) v(pfb) v(vdd)
.tran 0.5p 4.6n 0 0.5p

.control
set num_threads=1
run
meas tran supply find v(vdd) at=50p
let half = supply/2

* Count the pulses at both ends of the line
let high0 = v(pref) gt half
let high4 = v(pfb) gt half
let last = length(high0) - 1
let step0 = high0[1,last] - high0[0,last - 1]
let step4 = high4[1,last] - high4[0,last - 1]
let p0_pulses = mean(step0 gt 0.5) * last
let p4_pulses = mean(step4 gt 0.5) * last
let lost_pulses = abs(p0_pulses - 10) + abs(p4_pulses - 10)
print p0_pulses p4_pulses lost_pulses

* Line delay of the first, fifth and tenth pulse
meas tran t0_1 when v(pref)=$&half rise=1
meas tran t4_1 when v(pfb)=$&half rise=1
meas tran t0_5 when v(pref)=$&half rise=5
meas tran t4_5 when v(pfb)=$&half rise=5
meas tran t0_10 when v(pref)=$&half rise=10
meas tran t4_10 when v(pfb)=$&half rise=10
let first_line_ps = (t4_1 - t0_1) * 1e12
let fifth_line_ps = (t4_5 - t0_5) * 1e12
let steady_line_ps = (t4_10 - t0_10) * 1e12
print first_line_ps fifth_line_ps steady_line_ps
.endc
.end
