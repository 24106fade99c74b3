Sampler: sampling point far from the clock edge
===============================================

With d on one input and an inverted copy of d on the other, the sampler still read a rising d as 1 when d
arrived 41 ps after the clock crossed 0.6 V. The strong-arm stage integrates its input for about 50 ps after
the tail turns on, so the effective sampling point lies late. Such an offset moves the Vernier count by three
codes and shifts the coarse residue window by the same time. Two corrections failed on the way. Delaying d by
two inverters while the complement came after one opened a window in which both input gates were low, and the
latch then followed d while the clock was high. A slow complement inverter centred the aperture for an
isolated edge but could not follow the 200 ps ring pulses.

The input is now buffered by two inverters (2/4 um) and the complement is taken from the buffered signal
through one fast inverter, so the gate that turns on always leads the one that turns off on a rising d. At tt
the sampling point lies about 21 ps before the clock crossing for a rising d and within 5 ps of it for a
falling d. The remaining offset is common to the four lead samplers and shifts n by about one code.
