vernier_slow_element: LSB with the refilled tuning node
=========================================================

The slow element follows the coarse element of attempt 16 (hold on m, fast gate chain for the
precharge of t), with the hold at 0.56 um and the precharge at 15.75 um, nine eighths of the coarse
element's drains on m and t. Both Vernier rings now start through their shaping elements at tt and
ff_cold. vernier_lsb (laps 2 to 5 of both rings at the replica line's lock):

=================== ============ ============ ============ =====================
figure              tt           ss_hot       ff_cold      target
=================== ============ ============ ============ =====================
band, vctrl         3, 0.436 V   no lock      3, 0.376 V
t_replica_ps        95.58                     97.79
t_fast_ps           93.14                     95.67
t_slow_ps           109.13                    114.48
lsb_ps              15.99                     18.80        12.0 to 13.0
fast_over_replica   0.9744                    0.9783       1 within 0.3%
slow_over_fast      1.1717                    1.1966       1.125 within 0.4%
=================== ============ ============ ============ =====================

At ss_hot the line in band 0 takes 403.2 ps at 0.75 V, so the lock search finds no 400 ps point
inside the window and the rings are not run.

The lock search reads the line in its first periods, where it is at 400 ps, while the rings deck
reads the sixth and seventh periods, where the line is 4.5% faster at tt: the same incomplete
refill of t shows as a drift from period to period. The Vernier rings carry one tap buffer on
every node while the line and the coarse ring carry two, which accounts for part of the fast
ring's 2.6% against the line. The slow ring draws nine eighths of the charge from a t that is
refilled through the same window, so its first laps are slower still, and slow_over_fast is 4 to
6% above 1.125. The ratio cannot be set by the dummies until t is refilled completely.

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
