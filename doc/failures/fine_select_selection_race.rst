Fine select: selection settled after the reference edge
=======================================================

With a 100 to 200 ps delay_cell, the sweep of the STOP over one lap gave early, late and missing fine_stop
edges, and the delay from the reference phase to fine_stop varied by up to 50 ps between codes. The phase
samplers need 100 to 150 ps at tt (more near a phase edge), the decode and the transmission-gate mux another
100 to 150 ps, so the mux was still switching when the delayed reference edge arrived. A residue as short as
78 ps is normal here, because the samplers decide about 21 ps before the STOP edge.

The delay_cell is now 342 ps at tt and settled rises with the replica edge (it is taken from the replica mux
buffer), which is one residue ahead of the valid edge and after the selection. All eight offsets of the sweep
then give exactly one fine_stop edge, 558 to 563 ps after the reference phase. Note that the path from a
phase tap to the capture clocks (670 ps) is now about twice the coarse counter window at tt.
