* DLL running at its lock, for the whole-circuit runs' initial state
* The blocks of the dll subcircuit, under the same instance and net names. Run first with its output held
* at the locked vctrl and its virtual ground at vref, from loop_point's bias, pump, integrator and preset,
* for ten reference periods, so that the replica line carries its pulse; then free from that state until
* the closed loop has settled. Each run ends at a whole number of reference periods, at the phase where
* the conversion bench starts, and its last time point is written out as the next run's initial state.
.include netlist/coarse_ring.spice
.param vlock=0.58
.param tend=4n

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* Reference pin and its input buffer, as in the core
vref ref_source 0 pulse(0 {vdd} 0.1n 30p 30p 170p 400p)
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

* The core's low-pass to the rings, whose gates sit idle behind it
xrf vctrl vctrl_r vss rhigh w=0.5u l=2u m=1 b=0
xcr vctrl_r vss cap_cmim w=36u l=36u m=1
xw_vctrl_r vctrl_r vss cparasitic c=30f
xw_rings vctrl_r vss cap_cmim w=13u l=13u

* Held through rhold: the output at the lock, the virtual ground at vref. With rhold at 1e12 the loop
* runs free from the state that @loop_ic@ gives.
.param rhold=1m
vhold vhold 0 {vlock}
rhold_out vhold vctrl {rhold}
evg vgh 0 vref 0 1
rhold_vg vgh vg {rhold}
.ic @loop_ic@

* Only the last picosecond is kept
.tran 0.5p {tend} {tend - 1p} 0.5p
.control
set filetype=ascii
run
write state.raw
.endc
.end
