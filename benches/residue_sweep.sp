* Vernier core from bench one-shots: both rings, their tap buffers and the lead arbiters
.include netlist/vernier_core.spice
.param vtune=0.58
.param resid=100p
.param t0=0.6n
.param tend={t0 + resid + 2.6n}

* Supply and a fixed control voltage
vdd vdd 0 {vdd}
vss vss 0 0
vtune vctrl 0 {vtune}

* Ring enable held by the logic, clear released before the one-shots fire
ven uen 0 {vdd}
ren uen nen 100
xen nen ring_en vdd vss logic_buf
vclr uclr 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)
rclr uclr nclr 100
xclr nclr clr vdd vss logic_buf

* Fine START and, a residue later, fine STOP, through 100 ohm with 30 ps edges as the one-shots give them
vstart start_source 0 pwl(0 0 {t0} 0 {t0 + 30p} {vdd})
rstart start_source fstart 100
vstop stop_source 0 pwl(0 0 {t0 + resid} 0 {t0 + resid + 30p} {vdd})
rstop stop_source fstop 100
xw6 fstart vss cparasitic c=5f
xw7 fstop vss cparasitic c=5f

xcore fstart fstop ring_en clr vctrl lead1 lead2 lead3 lead4 f4c vdd vss vernier_core

* The counter's clock pin on f4c
xwf4c f4c vss cparasitic c=2f

.save v(lead1) v(lead2) v(lead3) v(lead4) v(xcore.f1) v(xcore.f2) v(xcore.f3) v(xcore.f4)
+ v(xcore.s1) v(xcore.s2) v(xcore.s3) v(xcore.s4)
.tran 0.5p {tend} 0 0.5p

.control
set num_threads=1
run
wrdata residue.txt v(lead1) v(lead2) v(lead3) v(lead4) v(xcore.f1) v(xcore.f2) v(xcore.f3) v(xcore.f4) v(xcore.s1) v(xcore.s2) v(xcore.s3) v(xcore.s4)
.endc
