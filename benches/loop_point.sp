* operating point of the DLL's bias, pump, integrator and preset at the locked vctrl, for the whole-circuit runs
.param vlock=0.58
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
xbias en vbn vbp vbcn vbcp vref vmid vdd 0 bias_gen
xw1 vbn 0 cparasitic c=10f
xw2 vbp 0 cparasitic c=10f
xw3 vbcn 0 cparasitic c=6f
xw4 vbcp 0 cparasitic c=6f
xw5 vref 0 cparasitic c=6f
* Pump idle (UP and DOWN off) into the virtual ground, held at vref; the integrator's output held at the lock
xcp 0 vdd 0 vdd vg vbn vbp vdd 0 charge_pump
xota vref vg vctrl vbn vbp vbcn vbcp en vdd 0 ota_fc
* The preset, released by en; started at zero its gate would pull vctrl to vdd
xstart en vctrl vdd 0 dll_start
evg vg 0 vref 0 1
vctrl vctrl 0 {vlock}
.tran 10p 40n 0 10p
* Every node of these blocks that holds charge, named by its path with __ for the dots
.meas tran vbn find v(vbn) at=40n
.meas tran vbp find v(vbp) at=40n
.meas tran vbcn find v(vbcn) at=40n
.meas tran vbcp find v(vbcp) at=40n
.meas tran vref find v(vref) at=40n
.meas tran xbias__nr find v(xbias.nr) at=40n
.meas tran xbias__st find v(xbias.st) at=40n
.meas tran xbias__enb find v(xbias.enb) at=40n
.meas tran xbias__xc1__1 find v(xbias.xc1.1) at=40n
.meas tran xcp__sn find v(xcp.sn) at=40n
.meas tran xcp__sp find v(xcp.sp) at=40n
.meas tran xcp__x find v(xcp.x) at=40n
.meas tran xcp__vpc find v(xcp.vpc) at=40n
.meas tran xcp__rn find v(xcp.rn) at=40n
.meas tran xcp__r find v(xcp.r) at=40n
.meas tran xcp__rp find v(xcp.rp) at=40n
.meas tran xcp__ts find v(xcp.ts) at=40n
.meas tran xcp__na find v(xcp.na) at=40n
.meas tran xcp__nb find v(xcp.nb) at=40n
.meas tran xcp__tb find v(xcp.tb) at=40n
.meas tran xcp__b1 find v(xcp.b1) at=40n
.meas tran xcp__xc1__1 find v(xcp.xc1.1) at=40n
.meas tran xcp__xc2__1 find v(xcp.xc2.1) at=40n
.meas tran xota__enb find v(xota.enb) at=40n
.meas tran xota__tail find v(xota.tail) at=40n
.meas tran xota__f1 find v(xota.f1) at=40n
.meas tran xota__f2 find v(xota.f2) at=40n
.meas tran xota__o1 find v(xota.o1) at=40n
.meas tran xota__m1 find v(xota.m1) at=40n
.meas tran xota__m2 find v(xota.m2) at=40n
.meas tran xstart__enb find v(xstart.enb) at=40n
.meas tran xstart__gate find v(xstart.gate) at=40n
.end
