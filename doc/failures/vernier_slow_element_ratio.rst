vernier_slow_element: ratio in the first laps
=============================================

The slow element is the coarse element with nine tuning branches and four dummies (a gate and a drain
on m and on y, each one eighth of the fixed load there), and its ring wires are at nine eighths.

vernier_rings at tt, vctrl = 0.515 V (the replica line's lock), laps 2 to 5:

=============== ========= ==========================
figure          value     target
=============== ========= ==========================
t_replica_ps    99.0
t_fast_ps       108.2     within 1% of t_replica
t_slow_ps       125.6
slow / fast     1.161     1.125 within 0.4%
=============== ========= ==========================

The ring_start bench puts the fast element at 100.5 ps in its tenth lap at the same vctrl, so most of
the 9% between t_fast and t_replica is the slow first laps described in attempt 7 of the coarse element.
The slow element, with more tuned capacitance, settles more slowly still. The dummies cannot be trimmed
until the first pass matches the steady state.
