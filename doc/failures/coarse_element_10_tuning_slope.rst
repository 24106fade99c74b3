coarse_element, attempt 10: tuning too steep below 0.45 V
=========================================================

With t precharged from vdd on every pass, the charge drawn from the cap no longer depends on the
history of the lap, and the tuning is set by the switch Mt and the cap together. The replica line
at tt (replica_laps, tenth pulse) measured:

============================== ========= ========= ========= ========= =========
switch and cap                 0.3 V     0.45 V    0.6 V     0.75 V    0.9 V
============================== ========= ========= ========= ========= =========
15 um, 2 x 26 fF, gate on yk   lost      527.2     425.8     354.5     331.1
20 um, 2 x 26 fF, gate on yk   lost      612.8     476.7     390.2     360.0
10 um, 8 x 13 fF, gate on a    lost                396.5               311.0
10 um, 8 x 10 fF, gate on a    lost      506.1     396.2     328.7     311.1
============================== ========= ========= ========= ========= =========

Every wider switch adds off capacitance to m and raises the untuned line. At 0.6 V the switch is
barely on and the delay is set by its conductance, so a smaller cap hardly moves the lock. At 0.3 V
the cap empties fully into m, the element takes about 150 ps, and the shaping element is still held
by P1 when the next reference edge arrives, so P4 lost 2 of 10 pulses.

The cap is now eight 6 fF units, which shortens the low end while the lock stays near 0.6 V:

============ ========= ========= ========= ========= ========= ========= =========
vctrl (V)    0.3       0.45      0.55      0.58      0.6       0.75      0.9
============ ========= ========= ========= ========= ========= ========= =========
line (ps)    566.8     476.0     416.9     400.7     390.4     330.4     311.2
============ ========= ========= ========= ========= ========= ========= =========

No pulse is lost over this range. The line's first pulse is within 1.5% of its tenth from 0.55 V
up, but 2.0% faster at 0.45 V and 4.4% faster at 0.3 V, where the line is longer than a period and
the first pulse is alone in it. The coarse ring's first and tenth laps agree within 0.2% at 0.3, 0.58
and 0.9 V (ring_start).
