Fine counter: halt set on the first lap
=======================================

For every residue the counter stopped after the first fast lap with n = 3. The stage-4 lead sampler resolves
about 100 ps after f4, the NAND that forms the halt input adds 25 ps, and the TSPC needs about 40 ps of setup,
but the delayed clock came only 200 ps after f4. The halt flip-flop sampled a lead value that had not reached
its D input yet.

Every stage is now delayed by its own four-inverter chain plus an inverter pair (about 250 ps), and stages 1
to 3 by a second pair, so halt is settled before the next lap updates the pattern registers. The chains are
local because the delay_cell of the phase paths is longer than the 300 ps that lead4 stays stable after f4.
