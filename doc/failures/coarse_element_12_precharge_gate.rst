coarse_element, attempt 12: where the precharge of t takes its gate
=====================================================================

Band 3 draws about 100 fC from t on each pass at ff_cold, so t needs a precharge device of 8 to
12 um. Three gates were tried for it (scratch decks, seven-element line).

Gated by a, the previous phase, a 6 um device took ss_hot in band 0 from 95 to 107 ps, because its
gate loads the previous element's timed output.

Gated by the inverse of rst, the device's gate slowed the reset inverter. rb fell over 100 ps at
ss_hot, t_r grew to 155 to 230 ps, and the precharge stayed on until 2 d + t_r, past the next
input edge at 3 d. The line then lost pulses at ss_hot.

Gated by yk directly, the gate slowed yk to a 250 ps rise at ss_hot. The stack was not re-armed
when the next start pulse came, and the shaping element missed every second reference edge.

The precharge is now gated by yk through two inverters of its own, which keeps yk light. Its
window (y high) ends about d before the next input edge. A 0.5 um device gated by a still holds t
at vdd while the ring is stopped.

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
