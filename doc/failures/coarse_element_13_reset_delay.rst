coarse_element, attempt 13: a two-inverter reset delay
======================================================

The plan asks for a short fixed delay in the reset. With two inverters (0.6 um and 1.2 um PMOS)
between rst and a 2 um reset NMOS, t_r measured from P1 rising to P0 falling was 155 ps at
ss_hot and 70 ps at ff_cold, so the element missed the next set at ss_hot, as the second cut
had found.

rst now drives the 2 um reset NMOS directly. With a 0.3 um keeper, t_r is 31 ps at ff_cold,
about 52 ps at tt and 80 to 85 ps at ss_hot, which gives the phase overlap without a delay stage.

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
