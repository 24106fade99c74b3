coarse_element, attempt 7: first pass after idle
================================================

The tuning branches of this element are eight 2.5 um PMOS switches (gate at vctrl) in front of a cap_cmim
of eight 26 fF units. m is held high between pulses by a 1.2 um PMOS on a and restored after the set by a
1.5 um PMOS on yk.

The first pass after idle is far slower than the steady state at the locked control voltage:

============================ =========== ============= ===========================
bench (tt)                   vctrl (V)   first (ps)    steady (ps)
============================ =========== ============= ===========================
ring_start, element delay    0.515       163.9         100.5 (tenth lap)
ring_start, element delay    0.9         87.2          89.9
replica_laps, P0 to P4       0.52        644           398 (tenth pulse)
============================ =========== ============= ===========================

The budget is 1%. Between pulses m only comes back to about 1.14 V, because eight switches in parallel
draw more from it than the holding PMOS supplies. The caps then recover only from about 1.06 V to 1.10 V
in one lap, so a steady pass draws far less charge than the first pass, which starts from 1.2 V. A
4 um restoring PMOS brought the ratio from 1.38 to 1.20 on the replica line at 0.6 V. It also raised
the untuned delay by about 20 ps an element, so it was not kept.

The caps must be fully recharged inside the idle part of the lap. One way is a precharge device on the
cap node that is on only while the input is low, so the recharge no longer passes through the switches.
The same settling makes the Vernier rings slow in their first laps, and the replica line needs six
reference periods before its delay is read.
