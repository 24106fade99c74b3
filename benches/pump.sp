Detector and pump at lock
.param vdd=1.2
.param tstop=36.4n

* Supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_src 0 PWL(0 0 1n 0 1.025n {vdd})
Ren en_src en 100
Xbias en vbn vbp vbcn vbcp vref vmid vdd vss bias_gen

* Edge drivers sized like the tap buffers
.subckt edge_drive a y vdd vss
Xp1 ab a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xn1 ab a vss vss sg13_lv_nmos w=0.3u l=0.13u
Xp2 y ab vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn2 y ab vss vss sg13_lv_nmos w=1u l=0.13u
Xw y vss cparasitic c=4f
.ends

* Aligned edges, the second pair half a period later
Vr1 r1_src 0 PULSE(0 {vdd} 2n 25p 25p 175p 400p)
Rr1 r1_src r1_in 100
Xr1 r1_in ref1 vdd vss edge_drive
Vf1 f1_src 0 PULSE(0 {vdd} 2n 25p 25p 175p 400p)
Rf1 f1_src f1_in 100
Xf1 f1_in fb1 vdd vss edge_drive
Vr2 r2_src 0 PULSE(0 {vdd} 2.2n 25p 25p 175p 400p)
Rr2 r2_src r2_in 100
Xr2 r2_in ref2 vdd vss edge_drive
Vf2 f2_src 0 PULSE(0 {vdd} 2.2n 25p 25p 175p 400p)
Rf2 f2_src f2_in 100
Xf2 f2_in fb2 vdd vss edge_drive

* Detectors
Xpfd1 ref1 fb1 en up1 upb1 dn1 dnb1 vdd vss pfd
Xpfd2 ref2 fb2 en up2 upb2 dn2 dnb2 vdd vss pfd
Xw_up1 up1 vss cparasitic c=2f
Xw_upb1 upb1 vss cparasitic c=2f
Xw_dn1 dn1 vss cparasitic c=2f
Xw_dnb1 dnb1 vss cparasitic c=2f
Xw_up2 up2 vss cparasitic c=2f
Xw_upb2 upb2 vss cparasitic c=2f
Xw_dn2 dn2 vss cparasitic c=2f
Xw_dnb2 dnb2 vss cparasitic c=2f

* Pumps
* Pump a takes up from the first detector and dn from the second, pump b the other two. Each pump switches
* as often as at lock, and its up and dn charges arrive half a period apart, so they can be told apart.
Xcp_a up1 upb1 dn2 dnb2 out_a vbn vbp vdd vss charge_pump
Xcp_b up2 upb2 dn1 dnb1 out_b vbn vbp vdd vss charge_pump
Vm_a out_a vg 0
Vm_b out_b vg 0

* Integrator holds vg at vref
Xota vref vg vctrl vbn vbp vbcn vbcp en vdd vss ota_fc
Xcf vctrl vg cap_cmim w=20u l=20u
Xring vctrl vss cap_cmim w=13u l=13u
Xw_vg vg vss cparasitic c=4f
Xw_vctrl vctrl vss cparasitic c=20f

* Start the integrator inside its output range
.ic v(vctrl)=0.5

.tran 0.5p {tstop}
.save v(vdd) v(up1) v(dn1) i(Vm_a) i(Vm_b) v(vg) v(vref) v(vctrl)

.control
run

* Average ten cycles once the bias has settled (about 20 ns)
let half = 0.5*v(vdd)[0]
let ta = 2e-9 + 0.4e-9*75
let tb = ta + 4e-9
meas tran up_rise when v(up1)=$&half rise=1 from=$&ta
meas tran up_fall when v(up1)=$&half fall=1 from=$&up_rise
meas tran dn_rise when v(dn1)=$&half rise=1 from=$&ta
meas tran dn_fall when v(dn1)=$&half fall=1 from=$&dn_rise
meas tran up_peak max v(up1) from=$&ta to=$&tb
let reset_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise))*1e12

* Split each cycle where the other detector's pulse begins
let k = 0
let q_up = 0
let q_dn = 0
while k < 10
  let t0 = ta + k*0.4e-9 + 0.21e-9
  let t1 = t0 + 0.2e-9
  let t2 = t0 + 0.4e-9
  meas tran qa1 integ i(Vm_a) from=$&t0 to=$&t1
  meas tran qa2 integ i(Vm_a) from=$&t1 to=$&t2
  meas tran qb1 integ i(Vm_b) from=$&t0 to=$&t1
  meas tran qb2 integ i(Vm_b) from=$&t1 to=$&t2
  let q_up = q_up + qa1 + qb2
  let q_dn = q_dn + qa2 + qb1
  let k = k + 1
end
let up_fc = -q_up/20*1e15
let dn_fc = q_dn/20*1e15
let net_fc = dn_fc - up_fc
let mismatch_pct = 100*net_fc/up_fc
meas tran vg_v avg v(vg) from=$&ta to=$&tb
meas tran vref_v avg v(vref) from=$&ta to=$&tb
meas tran vctrl_v avg v(vctrl) from=$&ta to=$&tb
print reset_ps up_peak up_fc dn_fc net_fc mismatch_pct vg_v vref_v vctrl_v
.endc
.end
