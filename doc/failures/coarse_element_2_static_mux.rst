coarse_element, attempt 2: static mux, latch on y
=================================================

Design
------

m was a static NAND of a and sel carrying the tuning branches. y was set by a PMOS driven from m and by
a small injection PMOS driven from a pulse on the rising edge of b, held by a weak keeper, and pulled low
by a reset NMOS driven from a pulse on the rising edge of rst. In the first variants the reset pulse was
cut once y fell (a NAND3 of rst, delayed rst and y). Later variants used a plain two-device stack (rst
and delayed rst) on y to shorten the reset path. The caps were raised from 3.2 x 3.2 um to 5 x 5 um.

Results
-------

Figures are one element delay in the replica line with an 800 ps reference.

| variant | ss_hot, vtune = vdd (ps) | ff_cold, vtune = 0 (ps) |
|---|---|---|
| NAND3 reset, 2.5 um stack | 97 | 126 |
| NAND3 reset, 3.5 um stack | 83 | not run |
| stack reset, 3.5 um stack, 4.2 um caps | 74 | 83 |
| stack reset, 5 um caps | 74 | 97 |

The budgets are at most 85 ps and at least 110 ps.

Cause
-----

The reset of element i cannot pull y low until m is high again, and m rises only after a (the output of
element i-1) has fallen and the tuning caps on m have recharged. With the NAND3 reset the path from rst
to y low was about 200 ps at ss_hot, so the pulses grew to about 400 ps. With the fast stack reset the
reset window often ended while m was still low, and y stayed at a middle level. Widening the stack to
meet the untuned budget cut the tuned delay at ff_cold, since the tuned delay is set by the stack
current into the caps.

Change
------

The next attempt restores m as soon as y is set (the mux opens through a third stack device driven by
the inverse of y), so the reset never waits for m.
