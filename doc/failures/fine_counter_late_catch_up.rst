Fine counter: catch-up decided late near a stage-4 boundary (open)
==================================================================

The counter now sets halt on the falling edge of lead4 through a flip-flop, presets the lap count so that
the catch-up lap's own f4 edge leaves it at the number of leading laps, and freezes pat1 to pat3 with a
clocked inverter behind a slow inverter. Over the residue sweep at tt (60 to 240 ps in 5 ps steps) most
points read within about one code, but n jumps by four or more where the stage-4 lead of the catch-up
lap lies within a few picoseconds of the sampler's decision point: residue 95 ps read 10, 145 ps read 14,
and 90 and 195 ps read 2.

The flag output rises slowly (its set NMOS is narrow, to delay the set path), and the strong-arm sampler
keeps integrating while it rises, so a stage near its decision point stays undecided for 200 to 300 ps
and can even fall after the clock has gone low. lead4 then falls after stage 1's next decision has
reached the pattern node, or after the next f4 edge, and the lap count or the pattern belongs to the
wrong lap.

To close this, the sampler must regenerate within the 150 ps of the clock-high phase whatever the
input slope, and the flag output must switch with a sharp edge while its set path keeps the delay that
centres the decision. A pattern capture clocked by the freeze edge alone, not by a level, would remove
the race with stage 1.
