coarse_element, attempt 15: reach with a 12 um switch
=====================================================

The element as drawn (12 um analog switch, 3.5 um stack, three 121 fF band units, 12 um precharge
gated from yk and 1.5 um gated by a) gives in replica_laps (tenth of ten reference periods,
element delay is P1 to P5 over four):

======= =============== =============== =============== ===============
band    tt              tt              ss_hot          ff_cold
        0.36 / 0.85 V   first / tenth   0.75 V          0.32 / 0.96 V
======= =============== =============== =============== ===============
0       83.55 / 65.24   0.963           99.73           58.18 / 44.39
1       102.78 / 64.46  0.974           97.34           78.68 / 44.09
2       110.04 / 64.28  1.041           97.19           95.10 / 43.99
3       113.38 / 64.21  1.134           97.14           112.07 / 43.92
======= =============== =============== =============== ===============

(first / tenth is at the low reach point.) ff_cold reaches 112.07 ps in band 3, but ss_hot in band
0 takes 99.73 ps against the 90 ps budget, so the line at ss_hot locks only just inside the OTA's
upper limit. At ss_hot 0.33 V the line lost 4 to 6 pulses in every band, because an element slower
than about 150 ps is still held in reset by its successor when the next reference edge arrives.
At tt every band locks between 0.36 and 0.45 V, not near mid-range, and in band 3 the first pass
is 13% slower than the tenth at 0.36 V.

The switch's saturation current against the stack sets the tuning, and its capacitance on m sets
the fastest delay: each micrometre of switch costs about 1.4 ps at ss_hot and buys about 2 ps at
ff_cold. The t node is also not full at every pass, so the delay depends on the time between
passes. The coarse ring's lap and the line's P1 to P5 delay then differ by 1 to 5% wherever the
lap is not 400 ps (ring_line at tt: 481.34 against 457.81 ps at 0.36 V, 283.14 against 289.67 ps
at 0.605 V, 253.95 against 256.82 ps at 0.85 V).

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
