Detector: monotonic over +-140 ps at ss_hot only
================================================

``pfd_sweep`` (15 phase errors from -280 to +280 ps, real drivers, the pump into the integrator held at vref)
gives a net charge that is monotonic over the whole +-280 ps at ff_cold, from -240 to +240 ps at tt and from
-140 to +140 ps at ss_hot. The reset, read as the overlap of up and dn at aligned edges, is 81.8 ps at ff_cold,
118.9 ps at tt and 162.9 ps at ss_hot, against 55 ps at ss_hot.

An edge is lost when it arrives before the previous reset has released its side. From the later edge the
release takes the evaluation and the output inverter (about 70 ps at tt), the NAND that forms rstb, the
reset PMOS on y and the output inverter again (about 80 ps), and rstb's return (about 70 ps), so an error
beyond T minus about 220 ps at tt, and minus about 260 ps at ss_hot, pairs the wrong edges. Each of these
stages drives the pump's switch gates or both sides' stacks, about 30 to 40 ps a stage at tt, and widening
the devices only loads the stage before. The plan's +-280 ps and 55 ps need a release path of about two
lightly loaded stages, which this topology does not have.

This attempt is not in the tree. Its cells and benches (``pfd_sweep``, ``dll_step``) are kept in the
repository's history at commit bc635b6, and the tree still holds the second cut's loop, because with the
attempt's detector and pump the closed loop settled 41.4 ps short of the period at tt.
