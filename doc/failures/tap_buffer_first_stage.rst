tap_buffer: a 0.5 um first stage
================================

With the new element the phase pulse at ss_hot is about 180 ps wide. A tap buffer whose first
PMOS was 0.5 um wide could not pull its 6 um output stage off within the pulse, and its output
stayed between 0.25 and 0.6 V between pulses with 6 fF on it. The replica line's P1 tap then
showed 2 of 10 pulses (replica_laps at ss_hot).

The first PMOS is now 1 um, and the tap shows all ten pulses.

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
