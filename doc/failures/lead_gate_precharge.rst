Lead sampler gate: clock held high through the precharge
========================================================

A lead_gate with a 1 um PMOS in its first stage and a 3 um NMOS (10 um and 2 um in the second) took only
32 ps from the fast tap to the sampler clock. Its first stage then charged ab through 1 um into the 12 um
of the second stage, so the clock stayed above 0.5 V for more than 100 ps after the tap fell. The sampler
did not precharge, and the stage read no lead at any lead up to 40 ps.

The first stage is now 3 um on both sides and the second NMOS 4 um. The gate takes 63 ps at tt and the
clock falls within the tap's low phase.
