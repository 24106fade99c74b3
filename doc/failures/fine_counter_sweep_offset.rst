Fine counter: residue sweep reads high and in plateaus (open)
=============================================================

With the flat counter and the samplers and lead flags of the same build, the residue sweep at tt (60
to 240 ps in 5 ps steps) read n from 8 to 19. The worst error was 3.8 codes (residue 65 ps read 9)
and n jumped by 4 between 105 and 110 ps (8, then 12). Within each lap the pattern stays at one value
over 20 to 30 ps of residue, and the lap count steps about 40 ps early, so the stages report a lead
about 30 to 40 ps after it has gone. In the waveforms the counter latched the lead values that the
samplers held at the freeze, so the offset is in the lead path (flag set delay and sampler aperture),
and the sweep must be repeated once the reworked sampler is in.
