Fine counter: device budget (open)
==================================

The flat counter has 95 MOSFETs against a budget of 50. The lap count, halt and pattern latch fit
in about 50 (two lap bits with laps2 decoded, a falling-edge detector for halt, three latched
pattern stages). The five-lap stop needs a count of every f4 edge that continues after halt, and the
three toggle stages, the strobe2 latch and the ring_en gate add about 40. The first cut of these
stages had no keepers and lost their presets, and the toggle stages needed separate clocked
devices, widened output stacks and a keeper on their internal node to switch a heavily loaded s0.
Reaching 50 needs either a stop that reuses the lap count or a larger budget.
