coarse_element, attempt 11: a narrow analog switch cannot pass the band
=======================================================================

The first third-plan element had a 2.4 um analog switch (eight fingers) between m and t, eight
6 fF units on t and a two-bit band of 4 x 4 um units behind NMOS bottom-plate switches. Measured
on a seven-element line with two tap buffers on every node (scratch decks, 1 ps step, four
reference periods):

=============================== =========== ===========
switch, band units              ss_hot b0   ff_cold b3
                                0.75 V      0.32 V
=============================== =========== ===========
2.4 um, 4 x 4 um                81.0 ps     43.5 ps
5 um, 6 x 6 um                  84.1 ps     48.4 ps
8 um, 6 x 6 um                  87.0 ps     54.3 ps
=============================== =========== ===========

ss_hot met its budget, but band 3 added only 5 to 10 ps at ff_cold against the 110 ps required.
With the switch on, m falls well below t: the switch saturates, so its current, not the cap behind
it, opposes the stack, and t droops by less than 0.3 V. A 1 um precharge also left t partly
discharged, so every pass after the first was faster.

The switch is now 12 um and the precharge 12 um (attempt 12).

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
