Lead arbiter: the pair resolves too slowly for the lap (open)
==============================================================

The arbiter is now a cross-coupled NAND pair whose request devices hold their node low after the tap
has fallen, with each node cleared through a PMOS stack of clr and the other side's tap, a filter and a
two-inverter buffer on the fast grant (20 MOSFETs). clr is the second tap of the next fast node, so a
grant lives until the loser's tap has fallen, about 250 ps after the fast edge at tt and 330 ps at
ss_hot, and the clear ends before the next pass. In a single pass at tt the grant changes side
between -1 and +1 ps of lead, so the pair has no offset of its own.

======== ================= ==================================== ================
corner   decision point    settled after the later edge         no grant in run
======== ================= ==================================== ================
tt       -2.4 ps           121 ps (20 ps) to 377 ps (0.2 ps)    1 of 8
ss_hot   none (-10 ps)     185 ps (20 ps) to 409 ps (-20 ps)    3 of 8
ff_cold  -0.05 ps          76 ps (20 ps) to 254 ps (-0.2 ps)   0 of 8
======== ================= ==================================== ================

The figures are from lead_stage, in which the pass under test follows one with 50 ps more slow lead. The
pair sits near 0.6 V with both devices close to threshold, and its time constant is about 40 ps at tt
(the settling grows by about 40 ps for each factor of e less lead). A fast grant of a few ps therefore
comes 300 to 380 ps after the edge at tt and is cleared before it is read. At ss_hot no fast grant
within 10 ps of zero reaches the output before the clear, and a pass that the slow side won leaves its
node below vdd (the clear has 100 ps), so the next pass favours the slow side. The first sizing (1 um
cross-coupled PMOS, 2 um clears, 1 um filter) gave -6.7 ps at tt for the same reason, and 2.5 um
cross-coupled NMOS at the foot, 3 um clears and a 0.5 um filter brought it to -2.4 ps.

In the Vernier core at tt the same arbiters do better than in lead_stage. The residue sweep (review_r3,
locked vctrl 0.581 V) reads n within 0.8 LSB of r / 12.5 ps at all 65 residues, and the runs 1 ps either
side of each of the 14 stage boundaries fall on the right side in all four stages. The bench drives the
taps from 25 ps ramps, and its decision point counts a grant only within 300 ps of the fast node, so it is
the harsher of the two. The cause of the difference is not yet known. At ff_cold (vctrl fixed at 0.30 V,
a 388 ps lap) the six boundaries checked are decided correctly 1 ps either side. At ss_hot (vctrl fixed at
0.78 V, where the rings run far slower than 400 ps) both runs next to each of the six boundaries read the
same n, so there the decision point lies more than 1 ps from zero, as lead_stage shows.

Within one lap a stage must decide, hand the grant to the counter and be cleared before its next pass,
and the tap pulse (about 185 ps at tt, 250 ps at ss_hot) decides when a clear is safe. The next attempt
should set edge flags that do not follow the tap level, so that the clear can come one element before
the next pass, and should resolve from a precharged state, as a strong-arm stage does, rather than near
the balance point of a static pair. Both need more devices than 20.

This attempt is not in the tree. The arbiter, its ``lead_stage`` and ``review_r3`` benches are kept in
the repository's history at commit 98d8fe5. The counter that the arbiter needs (frozen by the first fast
grant) is not built, so the fine stage still decides with the second cut's lead flags.
