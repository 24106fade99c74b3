coarse_element, attempt 4: the element cannot re-arm within one element delay
=============================================================================

Design
------

This was the version in ``cells/coarse_element.sch`` before attempt 5. The mux node m is a NAND3 of a, yk and sel carrying the
eight tuning branches (0.6 um switches, 2.2 x 2.2 um MIM capacitors). The set window on m closes once y is set,
because yk falls. The reset of y is a pulse from the rising edge of rst, three inverters wide and skewed to
re-arm fast, through a 4 um (two-finger) NMOS stack. Injection is a PMOS on y driven by a window on the rising
edge of b. Every ring element and every replica element is reset from the node two stages on. In the replica
line E0 is reset by P2, and E5 and E6 by their own taps.

Results
-------

Runs of ``benches/replica_line.sp`` at tt, by hand with the tt models, read at the taps:

========= ======================= ============================================
vctrl     first pulse, P0 to P4   later pulses
========= ======================= ============================================
1.2 V     346 ps                  384, 414, 444, 476 ps, growing every period
0.6 V     about 385 ps            the line falls behind the 400 ps reference
0 V       about 660 ps            E0 fires on every second reference edge
========= ======================= ============================================

A single pulse passes the line cleanly at 82 to 88 ps an element untuned, so the tuning reaches a 400 ps
line, but the line cannot repeat at 400 ps.

Cause
-----

In a four-element ring the element two stages on resets an element 2d after its set, and the next set
arrives at 4d, while the input of that next set rises at 3d. The reset, the fall of y and the rise of yk
that re-opens the set window must therefore fit in one element delay, 100 ps at lock. Here that path is a
reset NMOS, the fall of y with its load and the keeper inverter, about 100 to 120 ps at tt, so each period
starts the set a little later than the one before and the delay grows until pulses are lost. Three changes
were tried and rejected: a stronger reset stack with a skewed keeper inverter (the larger gates slowed the
ring node, 95 to 100 ps an element, and the line still fell behind), a pulsed set of y from the falling edge
of m without the yk gate (the set pulse was too short to hold y, and the line died after two pulses), and
taking the resets from the tap buffers (the tap added about 100 ps to the reset, pulses grew to 340 ps).

Next
----

The re-arm path must be removed from the timed loop, for example by resetting from the element two stages on
into a set-reset latch whose set input is edge-triggered by its own input window, so that the next set does
not wait for y to be low, or by an element whose reset and set act on separate nodes. This changes the
element, so the replica, the rings and the review of the pulse widths must be redone with it.
