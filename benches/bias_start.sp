Bias reference start-up
.param vdd=1.2
.param tramp=50n tstop=160n

* Supply ramp, enable tied to it
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vss vss 0 0
Ren vdd en 100
Xw_en en vss cparasitic c=10f

* Reference under test
Xbias en vbn vbp vbcn vbcp vref vmid vdd vss bias_gen

* Loads as in the loop, pump idle and OTA at its input level
Vout mid vss {vdd/2}
Xota vref vref vo vbn vbp vbcn vbcp en vdd vss ota_fc
Xpump vss vdd vss vdd mid vbn vbp vdd vss charge_pump
Xw_bias vbn vss cparasitic c=10f
Xw_bp vbp vss cparasitic c=10f
Co vo vss 200f

* Unit NMOS mirror as the current probe
Vprobe vdd probe 0
Xprobe probe vbn vss vss sg13_lv_nmos w=2u l=1u

.tran 0.5p {tstop} 0 0.5p
.save v(en) v(vbn) v(vbp) v(vref) v(vmid) v(xbias.st) i(Vprobe)
.control
run

* Design current once running, the start-up node with it
meas tran iset avg i(Vprobe) from=150n to=160n
meas tran st_v avg v(xbias.st) from=150n to=160n
let half = 0.5*v(en)[length(v(en))-1]
meas tran t_en when v(en)=$&half rise=1
let i90 = 0.9*iset
meas tran t_90 when i(Vprobe)=$&i90 rise=1
let start_ns = (t_90-t_en)*1e9
let iset_ua = iset*1e6
let startup_node_mv = st_v*1e3
meas tran vref_v find v(vref) at=160n
meas tran vmid_v find v(vmid) at=160n
print start_ns iset_ua startup_node_mv vref_v vmid_v
.endc
.end
