Fine counter: pattern frozen mid-transition
===========================================

With 1 um halt pull-up devices and 0.4 um long delay inverters, halt took about 200 ps to rise and
run fell about 350 ps after the catch-up f4 edge, while a stage-3 no-lead took about 300 ps to pass
the delay inverter. pat3 was frozen at 0.57 V (residue 100 ps at tt). The halt stack is now 3 um,
the run inverter's NMOS 2 um and the delay inverters 0.25 um long. At the same residue run falls
about 40 ps after stage 1's next decision reaches lead1, and pat1 keeps the catch-up lap's value
through the delay inverter, so this margin is small and must be checked at ss_hot.
