Lead arbiter: static flags hand the grant over on the clear
==========================================================

The first arbiter had an input inverter on each tap, a flag per side set by a 1.5 um PMOS from the
inverted tap and cleared by a 0.4 um NMOS from clr, a cross-coupled NAND pair and a two-device filter on
each NAND output (20 MOSFETs). clr came from the second tap of the next fast node.

In lead_stage at tt the clear arrived while the taps were still high, because a tap output falls about
100 ps after its ring node. The flag whose tap fell first was cleared first, so the slow flag dropped
while the fast one was still set, and the NAND pair passed the grant to the fast side: lead rose to
0.87 V during the clear of a pass in which the slow edge had led by 60 ps. From the ring node, the grant
of a 20 ps lead took about 210 ps (65 ps in the tap buffer, 50 ps in the inverter and flag, 35 ps in the
pair and 80 ps in the filter, whose source sagged while the pair resolved). A clear from the node two
elements later came after the grant at tt, but its end overlapped the next pass because of the tap's
slow falling edge.

A node may therefore be cleared only while the other side's tap is low, so that the loser cannot take
the grant, and the flag and the NAND node are merged to save the stage. See the next note.

This attempt is not in the tree. The arbiter, its ``lead_stage`` and ``review_r3`` benches are kept in
the repository's history at commit 98d8fe5. The counter that the arbiter needs (frozen by the first fast
grant) is not built, so the fine stage still decides with the second cut's lead flags.
