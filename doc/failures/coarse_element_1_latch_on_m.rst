coarse_element, attempt 1: latch on the mux node
================================================

Design
------

The mux node m was the latch. The rising edge of a pulled m low through the a and sel stack, a full
inverter drove y from m, and a weak keeper fed from y held m. A short pulse from the rising edge of rst
pulled m high again through a PMOS, and a small NMOS on m, driven by a pulse from b, injected the first
edge. The eight tuning branches (PMOS switch, gate vctrl, in series with a cap_cmim) hung on m.

Results
-------

Figures are one element delay (P1 to P2 and P2 to P3 of the replica line, vdd/2 crossings).

| variant | corner | vtune | delay (ps) | budget (ps) |
|---|---|---|---|---|
| 2 um stack, 3 um output PMOS | tt | vdd | 66 | |
| wider stack, 4 um output PMOS | ss_hot | vdd | 93 | at most 85 |
| tuning switches 0.6 um | ss_hot | vdd | 80 | at most 85 |
| tuning switches 0.6 um | ff_cold | 0 | 62 | at least 110 |

Cause
-----

The tuned capacitance on m was too small for the range and could not be raised without slowing the
untuned edge, because the reset PMOS, the keeper and the output gate all loaded m. The reset pulse
fought the keeper while y was still high, so the trailing edge often stalled. The small injection NMOS
could not pull a tuned m below the output threshold inside its pulse, so the first edge was lost at
ff_cold with vtune = 0.

Change
------

The next attempt moves the latch to y, makes m a static NAND of a and sel, and injects on y.
