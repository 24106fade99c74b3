Fine select: fine STOP delay depends on the steered branch
==========================================================

In the fine-select sweep at tt in 20 ps steps (``make review-r2 STEP=20``), the delay from the reference tap to
the fine STOP edge fell into four groups, one for each value of k: 237, 244, 248 and 250 ps, with one point at
262 ps where the STOP came close to a phase edge. The fine START path has a single delay, so a spread of 13 ps
between branches is an error of about 1 LSB in the code that depends on the phase of the STOP, and not a fixed
offset. The cause is not traced yet. The bench's four phase sources and their delay cells carry different loads
(PH2 and PH4 clock the lap counters, PH1 and PH3 carry wire loads in their place), and the sampler outputs that
gate the decode devices settle at different levels. The loads of the four delayed phases must be made equal, and
the sweep rerun, before the fine stage's linearity can be judged.
