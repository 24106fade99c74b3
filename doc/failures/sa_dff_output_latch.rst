Sampler: slow NAND set-reset latch
==================================

With a NAND set-reset latch behind the strong-arm stage, clock to q was 150 ps at tt. The NAND latch needs a
full swing on sb or rb before its feedback flips, and its inputs fight that feedback while sb falls slowly.

Each output is now driven directly: a PMOS on sb pulls q up, an NMOS on the inverted rb pulls q down, and the
same holds mirrored for qb. Two weak inverters (0.15 um wide, 0.5 um long) keep the state while the clock is
low. A rising q follows sb after one stage.
