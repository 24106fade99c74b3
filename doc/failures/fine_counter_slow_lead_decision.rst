Fine counter: catch-up decision too slow (open)
===============================================

The counter bench reads n = 4, 11 and 12 for residues of 100, 150 and 200 ps, where 8, 12 and 16 are due.
At the catch-up pass the slow and fast edges are within about 10 ps of the sampling point, and the stage-4
lead sampler then needs more than 200 ps to settle (lead4 sits at 0.3 V for 100 ps). The halt flip-flop and
the lap clock gate, both clocked 250 ps after f4, see a mid-level lead4. Halt is set one lap late, so the
pattern registers keep the lap after catch-up and the lap count misses one lap.

This is not fixed. The sampler must regenerate much faster for small separations (the target is a 1 ps
separation resolved within 120 ps at ss). You can also move the halt and lap clocks later, but only up to
about 300 ps after f4, because lead4 changes again at the next lap.
