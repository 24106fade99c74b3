Vernier ring delays against the replica line
.param vtune={vdd}

.include netlist/coarse_ring.spice
.include netlist/vernier_core.spice

* supplies
Vdd vdd 0 {vdd}
Vtune vctrl 0 {vtune}

* reference and replica line
Vref refsrc 0 PULSE(0 {vdd} 300p 25p 25p 175p 400p)
Rref refsrc refin 100
Xinref refin ref vdd 0 io_buf
Xline ref vctrl pref pfb vdd 0 replica_line

* power-up state of the line
.ic v(xline.xe0.m)={vdd} v(xline.xe1.m)={vdd} v(xline.xe2.m)={vdd} v(xline.xe3.m)={vdd} v(xline.xe4.m)={vdd} v(xline.xe5.m)={vdd} v(xline.xe6.m)={vdd}
.ic v(xline.xe0.yk)={vdd} v(xline.xe1.yk)={vdd} v(xline.xe2.yk)={vdd} v(xline.xe3.yk)={vdd} v(xline.xe4.yk)={vdd} v(xline.xe5.yk)={vdd} v(xline.xe6.yk)={vdd}
.ic v(xline.xe0.rl)=0 v(xline.xe1.rl)=0 v(xline.xe2.rl)=0 v(xline.xe3.rl)=0 v(xline.xe4.rl)=0 v(xline.xe5.rl)=0 v(xline.xe6.rl)=0
.ic v(xline.p0)=0 v(xline.p1)=0 v(xline.p2)=0 v(xline.p3)=0 v(xline.p4)=0 v(xline.p5)=0 v(xline.p6)=0

* clear released at 0.8 ns, rings enabled at 0.9 ns
Vclr clrsrc 0 PWL(0 {vdd} 800p {vdd} 825p 0)
Rclr clrsrc clrin 100
Xinclr clrin clr vdd 0 io_buf
Ven ensrc 0 PWL(0 0 900p 0 925p {vdd})
Ren ensrc enin 100
Xinen enin ring_en vdd 0 io_buf

* fstart at 1.2 ns, fstop 150 ps later
Vfstart fstartsrc 0 PWL(0 0 1.2n 0 1.225n {vdd})
Rfstart fstartsrc fstartin 100
Xinstart fstartin fstart vdd 0 io_buf
Vfstop fstopsrc 0 PWL(0 0 1.35n 0 1.375n {vdd})
Rfstop fstopsrc fstopin 100
Xinstop fstopin fstop vdd 0 io_buf

Xcore fstart fstop ring_en clr vctrl s1 s2 s3 s4 f1 f2 f3 f4 vdd 0 vernier_core

* sampler loads on the taps
XCs1 s1 0 cparasitic c=12f
XCs2 s2 0 cparasitic c=12f
XCs3 s3 0 cparasitic c=12f
XCs4 s4 0 cparasitic c=12f
XCf1 f1 0 cparasitic c=12f
XCf2 f2 0 cparasitic c=12f
XCf3 f3 0 cparasitic c=12f
XCf4 f4 0 cparasitic c=12f

.save v(pref) v(pfb) v(s1) v(f1) v(vdd)
.tran 0.5p 5.2n

.control
set num_threads=1
run
meas tran supply find v(vdd) at=100p
let half = supply/2

* replica, each P4 edge paired with its P0 edge
let total = 0
let k = 0
while k < 4
  let tstart = 2.25n + k*400p
  meas tran p0_edge when v(pref)=$&half rise=1 td=$&tstart
  meas tran p4_edge when v(pfb)=$&half rise=1 td=$&p0_edge
  let total = total + p4_edge - p0_edge
  let k = k + 1
end
let t_replica_ps = total/16*1e12

* ring periods over laps 2 to 8
meas tran f1_a when v(f1)=$&half rise=2
meas tran f1_b when v(f1)=$&half rise=8
meas tran s1_a when v(s1)=$&half rise=2
meas tran s1_b when v(s1)=$&half rise=8
let t_fast_ps = (f1_b - f1_a)/24*1e12
let t_slow_ps = (s1_b - s1_a)/24*1e12
let fast_ratio = t_fast_ps/t_replica_ps
let slow_ratio = t_slow_ps/t_fast_ps
print t_replica_ps t_fast_ps t_slow_ps fast_ratio slow_ratio
.endc
.end
