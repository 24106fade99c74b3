coarse_element, attempt 17: refilling t between passes
=======================================================

In steady state t starts each pass a little below vdd, while after idle it starts at vdd, so the
first pass is slower than the tenth. In attempt 16 the 12 um precharge of t (gated from yk through
two inverters of 1 um and 2.5 um) turned on 85 ps after yk fell at tt. Its window then covered the
reset of y rather than the time after the set, it turned off only 20 ps before the next input
edge, and t started each pass at 1.16 V of 1.2 V.

Ring runs (scratch decks, 1 ps step, coarse ring with the real loads, first lap against the tenth,
element delay from PH2 to PH1 over three elements):

======================================== ================ ============ ============
precharge of t                           corner, band, V  tenth (ps)   first/tenth
======================================== ================ ============ ============
12 um, slow gate chain                   tt, 3, 0.36      108.24       1.1205
12 um, fast gate chain                   tt, 3, 0.36      117.96       1.0455
12 um, fast chain, 1 um hold on m        tt, 3, 0.36      123.31       1.0260
16 um, fast chain                        tt, 3, 0.36      127.88       0.9843
24 um, fast chain                        tt, 3, 0.36      140.22       0.9247
14 um, fast chain                        tt, 3, 0.36      123.51       1.0097
14 um, fast chain                        tt, 3, 0.60      72.68        1.0269
14 um, fast chain                        ff_cold, 3, 0.32 116.84       0.9709
14 um, fast chain                        ss_hot, 0, 0.75  102.25       0.9916
======================================== ================ ============ ============

The fast chain has 2 um and 4 um PMOS stages. A wider precharge refills t further, but its gate
kicks t above vdd when it turns off, and from 16 um the kick outweighs the missing charge. The
balance differs with corner and vctrl, so no width holds 1% everywhere. The element keeps 14 um.

A precharge that is on whenever a is low would start the first pass and every later pass from the
same state. It was tried with the gate of t's precharge driven from a through two inverters:

* Without a path from b, the injection could not pull m down against the 12 um precharge through
  the switch, and the ring did not start at tt in band 3 at 0.36 V.
* With a third NMOS on b in the first inverter, the element needs 21 devices. Dropping the NMOS
  keeper on y left y at 0.1 V between passes at ss_hot, and the first pass was 5.9% slow there
  (97.7 ps tenth pass in band 0 at 0.75 V). Dropping the PMOS keeper instead and widening the first
  inverter to 2 um for a fast turn-off gave 0.7% at ss_hot and 1.5% at tt, but the extra gate load on
  a and the precharge that is still on while a rises took ss_hot band 0 at 0.75 V to 115.2 ps.
* With m's restoring PMOS gated from the same chain instead of yk, the cleared ring settled with y
  at 0.86 V and m at 0.32 V, because the clear cannot win against the output PMOS.

The gate from a needs a fast first inverter that does not load the previous node, and one more
device than the budget allows.
