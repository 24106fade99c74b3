Detector: reset on y, discharge of x left to the reset
========================================================

The reset was moved from x to y to shorten it. A shared NAND of up and dn (rstb) pulled each y node high
through its own PMOS, and x was discharged by a three-high stack of the side's input, up and dn, so that a
side whose input had already fallen kept its x charged and could take its next edge as soon as the reset
ended. The x precharge lost its gating by the output, because the discharge could now only act while the
input was high, when the precharge is off.

On the detector and pump sweep at tt (scratch runs, 15 phase errors, old pump and OTA) the reset was still
116 to 127 ps. The three-high discharge was slower than the reset itself: with ref still high, xu fell only to
0.8 V before up and dn had fallen and rstb had risen, and ref then pulled upb down again through the
evaluation stack. up sat at 0.1 to 0.3 V for a whole period, and at +200 ps the reference edge that followed
was read late. The net charge was monotonic only from about -170 to +170 ps. A variant with the discharge
gated by an inverted rstb (25 MOSFETs) lost the race the other way: rst rose after ref had fallen, so the
reset lasted as long as the ref pulse.

The discharge now starts as soon as the side's own output has fired (a two-high stack of the input and the
output), well before the reset.

This attempt is not in the tree. Its cells and benches (``pfd_sweep``, ``dll_step``) are kept in the
repository's history at commit bc635b6, and the tree still holds the second cut's loop, because with the
attempt's detector and pump the closed loop settled 41.4 ps short of the period at tt.
