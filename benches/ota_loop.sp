OTA loop gain in the integrator position
.include netlist/coarse_ring.spice
.param vdd=1.2
.param vlock=0.6
.option rshunt=1e12

* Supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Xbias en vbn vbp vbcn vbcp vref vmid vdd vss bias_gen

* OTA under test, loop broken at its inverting input
Xota vref tin vctrl vbn vbp vbcn vbcp en vdd vss ota_fc

* Loads on vctrl: replica line at rest, the decoupling capacitor and the rings on the same node
Vref_line ref_line vss 0
Xline ref_line vctrl pref pfb vdd vss replica_line
Xcdec vctrl vss cap_cmim w=23u l=23u
Xring vctrl vss cap_cmim w=13u l=13u
Xw_ring_route vctrl vss cparasitic c=30f
Xw_vctrl vctrl vss cparasitic c=20f

* Feedback side: loop capacitor, idle pump and the input of an OTA copy
Xcf vctrl vg cap_cmim w=20u l=20u
Xcp vss vdd vss vdd vg vbn vbp vdd vss charge_pump
Xcopy vref vg copy_out vbn vbp vbcn vbcp en vdd vss ota_fc
Xw_copy copy_out vss cparasitic c=20f
Xw_vg vg vss cparasitic c=4f

* Test source, its dc level is found first so that vctrl sits at vlock
Vtest tin vss DC {vdd/2} AC 1
Lvg vg tin 1e12
Vlock vlock_node vss {vlock}

.control
op
* Sweep the test source around vref
let vmid = v(vref)
let lo = vmid - 0.03
let hi = vmid + 0.03
dc Vtest $&lo $&hi 5u
let vlk = v(vlock_node)[0]
let gain = abs(deriv(v(vctrl)))
meas dc gain_max max gain
let gain_6db = gain_max/2
meas dc out_max_v find v(vctrl) when gain=gain_6db rise=1
meas dc out_min_v find v(vctrl) when gain=gain_6db fall=last
meas dc tin_lock when v(vctrl)=$&vlk fall=1
let ota_gain_db = db(gain_max)
print ota_gain_db out_min_v out_max_v
* Move to the lock level, then measure the loop
alter Vtest dc = $&tin_lock
op
ac dec 40 1 10g
let loop = -v(vg)/v(tin)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac loop_gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at find loop_ph at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let phase_margin_deg = 180 + phase_at
print loop_gain_db ugf_mhz phase_margin_deg
.endc
.end
