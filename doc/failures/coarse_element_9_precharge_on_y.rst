coarse_element, attempt 9: precharge only while y is high
=========================================================

A PMOS from vdd to the tuning node t, gated by yk, recharged the cap while y was high. The switch
was cut to four 2.5 um fingers and the cap to two 26 fF units, and yk was driven by a 1.5 um and
0.8 um inverter.

On the replica line, where every element idles for most of the 400 ps period, this worked:

=========== ============== =============== =================
vctrl (V)   first (ps)     tenth (ps)      lost pulses
=========== ============== =============== =================
0.3         515.9          516.8           0
0.45        439.1          432.3           0
0.6         366.0          359.2           0
0.75        316.3          313.7           0
0.9         304.9          301.8           0
=========== ============== =============== =================

With the 0.6 um yk inverter of attempt 8 and a 3 um precharge device, yk was still at 0.88 V when
the next input arrived, so the stack was slower in steady state and the tenth pulse of the line
took 513 ps against 449 ps for the first.

In the ring the element is high for only about 100 ps of its 400 ps lap, and yk is low for about
50 ps of that. The cap then came back only to 1.16 V between laps against 1.2 V after idle, and
ring_start at tt measured first over steady element delay as follows:

=========== ============= ============== ==========
vctrl (V)   first (ps)    steady (ps)    ratio
=========== ============= ============== ==========
0.3         158.0         145.4          1.087
0.51        111.6         100.7          1.108
0.9         74.3          79.0           0.941
=========== ============= ============== ==========

The precharge device is now gated by the input a, so it is on for the whole idle part of the lap
and turns off as m begins to fall.
