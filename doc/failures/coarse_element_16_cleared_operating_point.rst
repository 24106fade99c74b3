coarse_element, attempt 16: a cleared ring with two operating points
======================================================================

The rings of attempt 15 did not start at ss_hot, and at tt the Vernier rings did not start at all.
The waveforms of ring_start at ss_hot (band 0, vctrl at vdd, scratch deck saving every ring node and
element 1's m, yk and t) show the cause before the start pulse arrives. With clr held at vdd, the
operating point put every ring node at 0.57 V, m at 0.27 V and yk at 0.56 V. The 1 um clear NMOS
cannot pull y lower while the 6 um output PMOS sees 0.27 V on its gate, and nothing pulls m up while
y is low, a is low and vctrl is near vdd, so m floats in the operating point. After the clear was
released the nodes drifted for about 1 ns, PH1 first rose 1.27 ns after sel, and the ring then ran
two pulses half a lap apart (656 ps laps), which is the slow ring that ring_line reported at 0.33 V.

The reset margin was not the cause. The same deck with the ring nodes set to 0 V by an initial
condition started at once and ran a steady 396 ps lap (99 ps an element) at ss_hot.

================================== ============== ========== ==========
element change, operating point    ring nodes     m          yk
================================== ============== ========== ==========
as drawn (1 um clear)              0.57 V         0.27 V     0.56 V
2 um clear                         0.57 V         0.09 V     0.58 V
4 um clear                         0.19 V         0.01 V     1.08 V
1.5 um precharge moved from t to m 0 V            1.08 V     1.08 V
================================== ============== ========== ==========

The device gated by a now holds m, not t, so a cleared ring has one operating point. At 1.5 um
its fight with the stack when a rises cost 8 ps at ss_hot (438 against 406 ps laps at 0.75 V),
at 0.5 um 1.7 ps (413 ps). It is 0.5 um. Because a low now holds m up against the injection, the
shaping elements of the coarse ring, the replica line and the Vernier rings take the start pulse
on a as well as on b. The Vernier rings are started through shaping elements like the coarse ring.

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
