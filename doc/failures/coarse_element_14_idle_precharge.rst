coarse_element, attempt 14: t recharged only while y is high
============================================================

With the 12 um precharge gated from yk and only 0.5 um gated by a, t was recharged for about
d + t_r after each set. replica_laps (ten reference periods, tenth pulse) measured:

============ ======================= ======================= =======================
band         tt, 0.36 V              ss_hot, 0.75 V          ff_cold, 0.32 V
============ ======================= ======================= =======================
0            82.65 ps, first 0.940   97.33 ps, first 1.030   57.33 ps, first 0.981
1            93.04 ps, first 1.045   94.59 ps, first 1.059   76.19 ps, first 0.984
2            85.38 ps, first 1.306   94.42 ps, first 1.061   87.35 ps, first 1.054
3            77.36 ps, first 1.623   94.37 ps, first 1.062   94.79 ps, first 1.185
============ ======================= ======================= =======================

("first" is the first pass over the tenth.) The larger bands draw more charge from t than the
window returns, so t settles lower from pass to pass and the steady delay falls as the band grows.
At tt band 3 ended faster than band 1, no band held 100 ps, and the first pass was 62% slower
than the tenth.

The device gated by a is now 1.5 um. Its window runs from the previous phase's reset to the next
input edge, about twice as long as the window gated from yk.

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
