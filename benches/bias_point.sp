* bias point for the whole-circuit runs
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
xbias en vbn vbp vbcn vbcp vref vdd 0 bias_gen
xw1 vbn 0 cparasitic c=10f
xw2 vbp 0 cparasitic c=10f
xw3 vbcn 0 cparasitic c=6f
xw4 vbcp 0 cparasitic c=6f
xw5 vref 0 cparasitic c=6f
.save v(vbn) v(vbp) v(vbcn) v(vbcp) v(vref)
.tran 10p 40n 0 10p
.meas tran bias_vbn find v(vbn) at=40n
.meas tran bias_vbp find v(vbp) at=40n
.meas tran bias_vbcn find v(vbcn) at=40n
.meas tran bias_vbcp find v(vbcp) at=40n
.meas tran bias_vref find v(vref) at=40n
.end
