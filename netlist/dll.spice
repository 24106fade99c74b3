* Delay-locked loop

.subckt dll ref en vctrl pref pfb vdd vss

* Bias and preset
xbias en vbn vbp vbcn vbcp vref vmid vdd vss bias_gen
xstart en vctrl vdd vss dll_start

* Detector and pump
xpfd pref pfb en up upb dn dnb vdd vss pfd
xcp up upb dn dnb vg vbn vbp vdd vss charge_pump

* Integrator, vg is its virtual ground
xota vref vg vctrl vbn vbp vbcn vbcp en vdd vss ota_fc
xcf vctrl vg cap_cmim w=20u l=20u

* Stiff tuning node
* 0.8 pF keeps gm / C_dec above four times the loop's unity-gain frequency at the line's highest gain.
xcdec vctrl vss cap_cmim w=23u l=23u

* Replica line
xline ref vctrl pref pfb vdd vss replica_line

* Wire loads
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
.ends
