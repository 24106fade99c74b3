* DLL phase step at lock
.include netlist/coarse_ring.spice
.param vlock=0.58
.param tend=4n
.param rhold=1m

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* Reference pin and its input buffer, as in the core
vref ref_source 0 pwl(@ref_wave@)
rref ref_source ref 100
xin_ref ref ref_b vdd vss io_buf
xw_ref ref_b vss cparasitic c=6f

* The dll subcircuit's blocks
xbias en vbn vbp vbcn vbcp vref vmid vdd vss bias_gen
xstart en vctrl vdd vss dll_start
xpfd pref pfb en up upb dn dnb vdd vss pfd
xcp up upb dn dnb vg vbn vbp vdd vss charge_pump
xota vref vg vctrl vbn vbp vbcn vbcp en vdd vss ota_fc
xcf vctrl vg cap_cmim w=20u l=20u
xcdec vctrl vss cap_cmim w=23u l=23u
xline ref_b vctrl pref pfb vdd vss replica_line
xw_up up vss cparasitic c=2f
xw_upb upb vss cparasitic c=2f
xw_dn dn vss cparasitic c=2f
xw_dnb dnb vss cparasitic c=2f
xw_vg vg vss cparasitic c=4f
xw_vbn vbn vss cparasitic c=10f
xw_vbp vbp vss cparasitic c=10f
xw_vbcn vbcn vss cparasitic c=6f
xw_vbcp vbcp vss cparasitic c=6f
xw_vref vref vss cparasitic c=6f
xw_en en vss cparasitic c=10f
xw_vctrl vctrl vss cparasitic c=20f

* Rings on the same node, as the gate and switch capacitance of sixteen elements
xw_rings vctrl vss cap_cmim w=13u l=13u
xw_ring_route vctrl vss cparasitic c=30f

* Held through rhold at the lock with the virtual ground at vref, or free with rhold at 1e12
vhold vhold 0 {vlock}
rhold_out vhold vctrl {rhold}
evg vgh 0 vref 0 1
rhold_vg vgh vg {rhold}
.ic @loop_ic@

@run@
.end
