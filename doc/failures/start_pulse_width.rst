start_pulse: injection pulse width
==================================

start_pulse is a NAND of a and a delayed inverse of a, so its output falls for a fixed time after a
rises and drives the active-low injection PMOS on y of one element.

=================================== ================ ==========================================
injection PMOS, pulse (tt)          y of element 0   result
=================================== ================ ==========================================
1.5 um, 81 ps                       0.55 V           not set
1.2 um, 88 ps                       0.61 V           not set
3 um (two fingers), 75 ps           1.0 V, slowly    set, but the next element was slow
2.4 um, 110 ps                      1.15 V           set
3 um (two fingers), 110 ps          1.15 V           kept
=================================== ================ ==========================================

A ring node carries about 25 fF, so a pulse of 40 to 60 ps cannot lift y past the trip point of yk
with an injection device smaller than the output PMOS. The pulse is now about 110 ps wide at tt. It
ends before the shaping element's reset arrives (one element plus t_r after P0), so the two do not
overlap at tt. Check this at ff_cold, where the element is faster than the pulse.
