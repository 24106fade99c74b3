coarse_ring: a start pulse cannot inject into a tuned element
=============================================================

The ring was first started by the start pulse on b of element 1, as the plan has it. At tt in
band 3 with vctrl = 0.36 V the ring never started (ring_line, PH1 without a single rise). Element
1's input a is the ring's last phase, which is low while the ring is stopped, so t's precharge is
on, and the switch connects m to 364 fF of band. The 1.5 um injection path in series with yk
cannot empty that within a 100 ps pulse, and the precharge holds m up.

The ring is now started as the replica line is: the start pulse fires an untuned shaping element
(vctrl at vdd, band 0), whose output holds b of element 1 until element 1 has set and n1's dummy
tap resets it. The Vernier rings are started by a bare start pulse and have the same fault.

At ss_hot in band 0 this ring still did not start at 0.54 and 0.75 V, and at 0.33 V its first PH1
came 1.8 ns after sel with laps of about 800 ps (ring_line). A 3 um
injection NMOS (two fingers) started it there, but then the ring at tt in band 3 did not start at
0.36 and 0.605 V and took 1.6 ns to start at 0.85 V, so the injection is back at 1.5 um. The cause
was not traced.

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
