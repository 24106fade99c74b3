* fine-stage linearity, one mismatch sample
.include netlist/coarse_ring.spice
.include netlist/vernier_core.spice

.param vtune=0.5
.param tstop=3.4n

* Supply and the bench's control voltage
vdd vdd 0 {vdd}
vtune vctrl 0 {vtune}
vclear clr 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)
ven ring_en 0 {vdd}

* Fine START and STOP through 100 ohm with 30 ps edges
vstart start_source 0 pwl(0 0 0.6n 0 0.63n {vdd})
rstart start_source fstart 100
vstop stop_source 0 pwl(0 0 0.75n 0 0.78n {vdd})
rstop stop_source fstop 100

xcore fstart fstop ring_en clr vctrl s1 s2 s3 s4 f1 f2 f3 f4 f1c f2c f3c f4c vdd 0 vernier_core

.save v(s1) v(s2) v(s3) v(s4) v(f1) v(f2) v(f3) v(f4)
.tran 0.5p {tstop} 0 0.5p

.control
run
wrdata taps.txt v(s1) v(s2) v(s3) v(s4) v(f1) v(f2) v(f3) v(f4)
.endc
.end
