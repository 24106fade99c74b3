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

Bench figures of the drawn element
----------------------------------

The element as committed (14 um precharge of t behind the fast chain, 0.5 um hold on m, 20
MOSFETs) starts every ring at every corner, but t is still not refilled to the same level after
every idle time. ring_start runs band 3 at vctrl = vdd / 2 (eleven laps), ring_line the corner's
band at both reach points and their middle, replica_laps the line at 2.5 GHz (tenth of ten
periods):

======================= ============== ============== ==============
figure                  tt             ss_hot         ff_cold
======================= ============== ============== ==============
ring_start first/tenth  1.0215         1.0100         1.0242
ring_start lap (ps)     290.66         435.20         212.81
ring_line, low end      1.0318         0.9244         1.0212
ring_line, middle       0.9955         0.9990         0.9959
ring_line, high end     0.9882         1.0062         0.9861
======================= ============== ============== ==============

replica_laps, element delay in ps with the first pass over the tenth in parentheses:

====== ================ ================ ================ ================ ================
band   tt 0.36 V        tt 0.85 V        ss_hot 0.75 V    ff_cold 0.32 V   ff_cold 0.96 V
====== ================ ================ ================ ================ ================
0      85.31 (0.921)    67.82 (0.950)    101.34 (1.005)   58.46 (0.973)    44.61 (0.977)
1      103.69 (0.947)   64.84 (0.994)    98.79 (1.031)    79.49 (0.952)    44.33 (0.983)
2      112.69 (1.000)   64.42 (1.000)    98.55 (1.034)    96.11 (0.969)    44.00 (0.991)
3      118.12 (1.079)   64.29 (1.002)    98.47 (1.035)    113.96 (1.003)   43.86 (0.994)
====== ================ ================ ================ ================ ================

At ss_hot 0.33 V the line lost 4 to 6 of its pulses in every band, because an element near 140
ps is still held in reset by its successor when the next reference edge arrives, 400 ps after the
last. The ring's element waits three element delays instead, so ring_line at that point compares
two different things. In band 0 at tt the first pass is 8% faster than the tenth: t carries only
its own junctions there, and the kick from the precharge gate holds it 44 mV above vdd at the
start of every pass in steady state (ring at tt, band 0, 0.36 V, first pass 6% faster than the
tenth). ss_hot in band 0 at 0.75 V is 101.34 ps against the 90 ps budget, while ff_cold in
band 3 at 0.32 V keeps 113.96 ps.

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
