Fine counter: the clear did not end a halt, so the second hit was never read
============================================================================

In the conv_1p7 run at tt (schematic, CI run of the first whole-circuit landing) the first hit converted and
the second, 20 ns later, never became valid. The accepted STOP stayed high to the end of the run, so the STOP
gate was never reopened: the control waited in its clear state for halt to fall, and halt stayed high.

halt is set from the node hy, which the clear pulls high through MPH1 (PMOS, 0.5/0.13 um) while halt holds
it low through MNH4, the device that keeps hy low once halted. MNH4 was an NMOS of 0.3/0.13 um with its gate
at vdd, and it won: a run of the counter bench with the clear asserted a second time after the halt
(scratch deck, tt) left hy at 0.34 V and halt at 1.3 V for the whole 1.5 ns of the clear. The counter bench
of the cell had only ever cleared the counter before its first conversion, when halt was low.

Fix: MNH4 is a weak keeper, 0.15/0.5 um. Nothing but leakage and the off MPH4 pulls against it once halted,
and the clear now overrides it: in the same scratch run hy rises within 0.4 ns of the clear and halt falls,
and the count of the first conversion is unchanged (n = 10 for r = 100 ps, as before).
