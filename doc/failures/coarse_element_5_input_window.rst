coarse_element, attempt 5: set window from the input edge, lock point at the end of the tuning range
====================================================================================================

Design
------

This was the version in ``cells/coarse_element.sch`` before attempt 6. The mux node m is a NAND3 of a, a window on the rising edge
of a (three inverters) and sel, so m falls for one window per input edge and the next set never waits for the
reset of y, which removes the re-arm limit of attempt 4. A 2 um PMOS restores m when the window closes, and a
2 um PMOS on a holds m and recharges the tuning capacitors between pulses. The
stack is 4 um (two fingers), the output PMOS 4 um, the tuning branches 0.6 um switches with 2.6 x 2.6 um MIM
capacitors. In the replica line E5 and E6 are reset by two more elements, E7 and E8, which reset themselves
from their own taps, because an element reset from its own tap was set again by its still-open window.

Results
-------

Runs of ``benches/replica_line.sp`` at tt by hand, P0 to P4 of successive pulses at the 400 ps reference
(pulses paired by count):

======= ================================ ==========================================
vctrl   successive pulses                remark
======= ================================ ==========================================
1.2 V   304, 308, 314, 317, 318 ps       steady at 318 ps
0.3 V   443, 385, 384, 382, 372 ps       still falling
0.15 V  510, 527, 506, 460 ps            still falling
0 V     576, 570, 642 ps                 the line then loses its pulses
======= ================================ ==========================================

With a 0.5 um hold device on m the line ran at every control voltage, but reached only 295 ps (1.2 V) to
403 ps (0 V, still falling), so 400 ps was out of reach in steady state. The 2 um hold device was kept,
because it gives a steady 400 ps between about 0.15 and 0.3 V. The line still dies at the longest delays,
where m falls too slowly for the window.

Cause
-----

The tuning capacitors discharge during the fall of m and are recharged only through the weak pull-up that
holds m between pulses, so after a few periods they swing over a smaller range and add less delay than on
the first pulse. Four variants were run: 1.5 um switches (steady 352 ps at 1.2 V, but the line died at 0 V
because m fell too slowly for the window), a 2 um hold device with a longer window (steady 385 ps at 1.2 V,
the line died at 0.3 V and 0 V after two pulses), a 0.5 um hold device (above) and this version.

Next
----

The recharge of the tuning capacitors must be part of the design: restore m strongly for the whole idle part
of the lap and size the switches for a recharge well inside it, and make the input window track the tuned
fall of m (for example with a tuned delay in the window), so that the line keeps running at the longest
delay. The corner figures of design-review R1 were not run on this version.
