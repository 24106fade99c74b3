Sampler: incomplete precharge at ss
===================================

At ss (1.08 V, 85 C) the sampler returned the previous value after a few clock cycles, because its output
nodes sb and rb were still at 0.66 V at the next rising clock edge. The input pair and the cross-coupled NMOS
had been widened for speed, but the precharge PMOS stayed at 0.5 um (0.3 um on the internal nodes), too weak
to recharge an output node and the internal node below it within the 200 ps clock-low phase.

The output precharge devices are now 1.0 um and the internal ones 0.5 um. Size the precharge together with
the latch whenever you change the input pair or the cross-coupled devices, and check the clock-low level at ss.
