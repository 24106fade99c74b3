Fine select: reference delay depended on the phase code
=======================================================

With a NAND2 per branch and a NAND4 merge, the delay from the selected phase to fine_stop was 320 ps for code
1 and 356 ps for code 4 at tt, while the STOP replica matched code 1 only. The residue therefore carried a
code-dependent error of up to 36 ps. The NAND4 output has to charge every internal node of its NMOS stack that
lies above the switching input, so an input at the bottom of the stack sees three more nodes than one at the
top.

The mux is now four transmission gates onto one node, followed by two inverters. Every branch sees the same
node, and the STOP replica uses one gate that is always on and three that are always off.
