* Bench ring phases
* Four phase pulses 100 ps apart, as a locked coarse ring gives them, each through a tap driver so that
* the nodes under test see a driven tap's edge. width is a pulse's flat top: one element plus the reset
* delay, less the edges.

* Two logic buffers, the drive of a ring tap into a block's inputs
.subckt tapdrv a y vdd vss
xa a m vdd vss logic_buf
xb m y vdd vss logic_buf
.ends

.subckt ring_phases ph1 ph2 ph3 ph4 vdd vss tstart=0.2n width=125p period=400p
vp1 s1 vss pulse(0 {vdd} {tstart} 25p 25p {width} {period})
vp2 s2 vss pulse(0 {vdd} {tstart+100p} 25p 25p {width} {period})
vp3 s3 vss pulse(0 {vdd} {tstart+200p} 25p 25p {width} {period})
vp4 s4 vss pulse(0 {vdd} {tstart+300p} 25p 25p {width} {period})
r1 s1 t1 100
r2 s2 t2 100
r3 s3 t3 100
r4 s4 t4 100
xt1 t1 ph1 vdd vss tapdrv
xt2 t2 ph2 vdd vss tapdrv
xt3 t3 ph3 vdd vss tapdrv
xt4 t4 ph4 vdd vss tapdrv
.ends
