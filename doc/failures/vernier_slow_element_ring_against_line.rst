vernier_slow_element: fast ring against the replica line
========================================================

With the precharged tuning node, the slow element is the coarse element with nine 6 fF cap units
against eight, a switch of nine eighths the width (11.25 um in four fingers), and the four dummies
on m and y. The gate and drain dummies on y were trimmed from 1.2 um to 1.1 um.

vernier_rings at tt, laps 2 to 5, before and after the trim:

=============== ============ ============ ===========================
figure          0.58 V       0.5815 V     target
=============== ============ ============ ===========================
t_replica_ps    100.17       99.98
t_fast_ps       101.33       101.17       within 1% of t_replica
t_slow_ps       114.32       113.73
fast / replica  1.0116       1.0119       missed
slow / fast     1.1282       1.1241       1.125 within 0.4%, met
=============== ============ ============ ===========================

The first and the tenth lap of the coarse ring agree within 0.2%, so the 1.2% is not a settling
effect. A ring element is reset by a neighbour that is itself reset by the next, while the line's
last element is reset by a supplier from its own tap, and the ring's lap is 406 ps at the vctrl
where the line is 400.7 ps. The difference has not been traced further.
