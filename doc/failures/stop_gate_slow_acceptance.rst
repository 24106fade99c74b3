STOP gate: acceptance through three stages and a buffer
=======================================================

The first cut of the reworked gate was a TSPC flip-flop with the START latch's clear as D, followed by a keeper
and two buffer inverters for the 30 fF of sampler clocks. STOP to stop_s took 190 ps at tt, because the master
stage's node x, left floating while STOP was high, was pulled from 1.34 to 0.6 V by the gate coupling of the
next stage and slowed it. The gate's open level only changes at START and at the end of a range, so the master
stage is gone: the open level is the data of one dynamic stage, whose node drives stop_s directly, and a weak
keeper holds an accepted hit. STOP to stop_s is now about 65 ps at tt, and the sampler clocks hang on their own
driver.
