coarse_ring against replica_line: the delay depends on the time between passes
===============================================================================

ring_line compares the coarse ring's lap (PH1 to PH1 after the first lap) with the replica line's
P1 to P5 delay at the same vctrl and band, the line driven at 2.5 GHz. With the 1.5 um injection
it measured:

=========== ====== ========= ============ ============ ==========
corner      band   vctrl     line (ps)    ring (ps)    ratio
=========== ====== ========= ============ ============ ==========
tt          3      0.36 V    457.81       481.34       1.0514
tt          3      0.605 V   289.67       283.14       0.9774
tt          3      0.85 V    256.82       253.95       0.9888
ff_cold     3      0.32 V    448.89       453.91       1.0112
ff_cold     3      0.64 V    223.07       212.69       0.9535
ff_cold     3      0.96 V    175.69       173.40       0.9870
=========== ====== ========= ============ ============ ==========

At ss_hot in band 0 the ring did not start at 0.54 and 0.75 V, while the line read 399 ps from
P1 to P5 at 0.75 V. With a 3 um injection (since reverted) it started, and its lap was 824.54, 735.64 and 670.20 ps against 563.27, 468.17 and 404.17 ps for the line at 0.33,
0.54 and 0.75 V.

The ring is slower than the line wherever its lap is longer than the reference period, and faster
where it is shorter. t is not refilled completely between passes, so an element that waits longer
starts its next pass with more charge behind the switch. At tt and ff_cold the two agree only
where the lap is 400 ps, and the 0.3% budget cannot be shown at fixed control voltages. At ss_hot
the ring is 66% slower even where the line is at 404 ps. A likely cause is the reset margin: an
element's reset ends about 2 d + t_r + 30 ps after its set, near 315 ps at ss_hot, while its next
input arrives 3 d after the set. This was not traced in the waveforms. The element needs a
precharge that completes within the shortest time between passes at every corner, which the
present window gated from yk does not give.

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
