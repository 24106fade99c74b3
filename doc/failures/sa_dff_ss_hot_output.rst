Sampler: no output at ss_hot (open)
===================================

The sampler of this cut, a strong-arm stage whose outputs are set by 4 um and 3 um PMOS against
cross-coupled 1 um and 0.4 um NMOS, samples correctly at tt (clock to q 115 ps rising and 150 to 165 ps
falling for separations of 1 to 30 ps), but at ss_hot q reached the new value in none of the sampler
bench's cases. The ratio of the set PMOS to the cross-coupled NMOS was chosen at tt, and at the slow corner
the PMOS no longer overpowers the NMOS that holds the old state. The output stage must not rely on a
ratio at all, for example a set-reset latch driven through inverters from both outputs, which needs more
devices than the 16 of the budget unless the input inverter goes.
