Sampler: self-biased reference on the second input
==================================================

A strong-arm stage with d on one input and a self-biased inverter (0.52 V at tt) on the other read every
falling d wrongly for separations up to 30 ps, and read a rising d as 1 up to 17 ps after the clock. At
0.52 V the reference transistor barely conducts above its threshold, so a low d left both sides weak and
the stage hardly regenerated. The second input is now the complement of d from one inverter.
