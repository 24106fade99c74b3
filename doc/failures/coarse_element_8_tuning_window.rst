coarse_element, attempt 8: tuning only below 0.7 V
==================================================

The PMOS-triode switches conduct only while the cap node is more than a threshold (about 0.45 V)
above vctrl, so at vctrl = 0.6 V only the top 0.15 V of the fall of m is tuned, and above about 0.75 V
the switches stay off. The replica line at tt behaves as follows (replica_laps, tenth pulse):

=========== ================== ===============================
vctrl (V)   P0 to P4 (ps)      lost or extra pulses
=========== ================== ===============================
0.9         351.1              0
0.55        387.8              0
0.52        398.3              0
0.5         406.1              0
0.45        not read           pulses lost
0.3         not read           5 of 10 reference edges passed
=========== ================== ===============================

The line reaches 400 ps at about 0.515 V, under the 0.55 to 0.65 V that the tuning aims at. Below
about 0.47 V the delay rises so fast that the shaping element is still held reset by a long P1 when the
next reference edge arrives, so it skips every second edge. Larger caps moved the lock up and the loss
point up with it, and wider switches added so much off capacitance to m that the untuned line grew to
417 ps.

A flatter characteristic needs the cap current limited by the switch conductance over the whole range,
or a coarse band (the plan's fallback) so that the analog range only has to cover the corner spread.
