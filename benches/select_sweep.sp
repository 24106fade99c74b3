* Fine select sweep
.param tstop_off=150p
.param tlap=400p tstart=0.4n tstop={tstart+0.8n+tstop_off} tend=3.2n

.include benches/ring_phases.spice

vdd vdd 0 {vdd}
vss vss 0 0

* Ring phases, pulses of one element plus the reset delay (150 ps), 100 ps apart
xring ph1 ph2 ph3 ph4 vdd vss ring_phases tstart={tstart} width=125p period={tlap}

* STOP, gate open, gate clear from the logic
vstop ss 0 pulse(0 {vdd} {tstop} 25p 25p 3n 20n)
rstop ss stop 100
vopen so 0 pwl(0 0 0.3n 0 0.33n {vdd})
ropen so open 100
vclr sc 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)
rclr sc clrl 100
xclr clrl clr vdd vss logic_buf
xgate stop open clr stop_s vdd vss stop_gate

* Phase samplers and delay paths
xclk stop_s sample vdd vss logic_buf
xk1 ph1 sample k1 kb1 vdd vss sa_dff
xk2 ph2 sample k2 kb2 vdd vss sa_dff
xk3 ph3 sample k3 kb3 vdd vss sa_dff
xk4 ph4 sample k4 kb4 vdd vss sa_dff

* Start the samplers from a previous all-low sample, as a binary state
.ic v(k1)=0 v(k2)=0 v(k3)=0 v(k4)=0 v(kb1)={vdd} v(kb2)={vdd} v(kb3)={vdd} v(kb4)={vdd}
xd1 ph1 p1 vdd vss delay_cell
xd2 ph2 p2 vdd vss delay_cell
xd3 ph3 p3 vdd vss delay_cell
xd4 ph4 p4 vdd vss delay_cell
xds sample stop_d vdd vss delay_cell
xsel p1 p2 p3 p4 k1 kb1 k2 kb2 k3 kb3 k4 kb4 sample stop_d fine_start fine_stop vdd vss fine_select

* Ring inputs and strobe buffers as loads
xsb fine_stop strobe1 vdd vss logic_buf
xhb fine_start hit vdd vss logic_buf
xcw1 stop_s vss cparasitic c=4f
xcw11 p1 vss cparasitic c=7f
xcw12 p2 vss cparasitic c=7f
xcw13 p3 vss cparasitic c=7f
xcw14 p4 vss cparasitic c=7f
xcw10 sample vss cparasitic c=8f
xcw2 fine_stop vss cparasitic c=5f
xcw3 fine_start vss cparasitic c=5f
xcw4 strobe1 vss cparasitic c=40f
xcw5 hit vss cparasitic c=40f
xcw6 ph1 vss cparasitic c=10f
xcw7 ph2 vss cparasitic c=10f
xcw8 ph3 vss cparasitic c=10f
xcw9 ph4 vss cparasitic c=10f

.tran 0.5p {tend} 0 0.5p
.save v(vdd) v(ph1) v(ph2) v(ph3) v(ph4) v(p1) v(p2) v(p3) v(p4) v(sample) v(stop_s) v(k1) v(k2) v(k3) v(k4) v(fine_start) v(fine_stop) v(strobe1) v(clr)

.control
run
meas tran supply find v(vdd) at=50p
let half = supply / 2
echo "select_sweep: counting fine_stop edges"
let fs = v(fine_stop) gt half
let n = length(fs)
let edges = 0
let i = 1
while i lt n
  let now = fs[i]
  let before = fs[i - 1]
  let edges = edges + (now gt before)
  let i = i + 1
end
print edges

echo "select_sweep: phase code from the samplers"
meas tran ts when v(sample)=$&half rise=1
meas tran tk1 find v(k1) at=3.15n
meas tran tk2 find v(k2) at=3.15n
meas tran tk3 find v(k3) at=3.15n
meas tran tk4 find v(k4) at=3.15n
let b1 = tk1 gt half
let b2 = tk2 gt half
let b3 = tk3 gt half
let b4 = tk4 gt half
let c1 = b1 * (1 - b2)
let c2 = b2 * (1 - b3)
let c3 = b3 * (1 - b4)
let c4 = 1 - c1 - c2 - c3
let code = c1 + 2 * c2 + 3 * c3 + 4 * c4
print code

echo "select_sweep: delays from the selected phase edge"
let after = ts + 50p
meas tran tr1 when v(ph1)=$&half rise=1 td=$&after
meas tran tr2 when v(ph2)=$&half rise=1 td=$&after
meas tran tr3 when v(ph3)=$&half rise=1 td=$&after
meas tran tr4 when v(ph4)=$&half rise=1 td=$&after
meas tran tfstart when v(fine_start)=$&half rise=1
meas tran tfstop when v(fine_stop)=$&half rise=1
meas tran tstrobe when v(strobe1)=$&half rise=1
let tr = c1 * tr3 + c2 * tr4 + c3 * tr1 + c4 * tr2
let residue_ps = (tr - ts) * 1e12
let rdelay_ps = (tfstop - tr) * 1e12
let sdelay_ps = (tfstart - ts) * 1e12
let path_error_ps = rdelay_ps - sdelay_ps
let strobe_delay_ps = (tstrobe - tr) * 1e12
meas tran tq1 when v(p1)=$&half rise=1 td=$&tr
meas tran tq2 when v(p2)=$&half rise=1 td=$&tr
meas tran tq3 when v(p3)=$&half rise=1 td=$&tr
meas tran tq4 when v(p4)=$&half rise=1 td=$&tr
let tq = c1 * tq3 + c2 * tq4 + c3 * tq1 + c4 * tq2
let counted_to_strobe_ps = (tstrobe - tq) * 1e12
print residue_ps rdelay_ps sdelay_ps path_error_ps strobe_delay_ps counted_to_strobe_ps
.endc
