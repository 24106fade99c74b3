Bias reference start-up
.param vdd=1.2
.param tramp=50n ten=60n tstop=160n

* Supply ramp and enable
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vss vss 0 0
Ven en_src 0 PWL(0 0 {ten} 0 {ten+25p} {vdd})
Ren en_src en 100

* Reference under test
Xbias en vbn vbp vbcn vbcp vref vdd vss bias_gen

* Loads as in the loop, pump idle and OTA at its input level
Vmid mid vss {vdd/2}
Xota vref vref vo vbn vbp vbcn vbcp en vdd vss ota_fc
Xpump vss vdd vss vdd mid vbn vbp vdd vss charge_pump
Xw_bias vbn vss cparasitic c=10f
Xw_bp vbp vss cparasitic c=10f
Co vo vss 200f

* Unit NMOS mirror as the current probe
Vprobe vdd probe 0
Xprobe probe vbn vss vss sg13_lv_nmos w=2u l=1u

.tran 0.5p {tstop}
.save v(en) v(vbn) v(vbp) v(vref) i(Vprobe)
.control
run
meas tran iset avg i(Vprobe) from=150n to=160n
meas tran t_en when v(en)=0.5 rise=1
let i90 = 0.9*iset
meas tran t_90 when i(Vprobe)=$&i90 rise=1 from=60n
let start_ns = (t_90-t_en)*1e9
let iset_ua = iset*1e6
meas tran vref_v find v(vref) at=160n
print start_ns iset_ua
.endc
.end
