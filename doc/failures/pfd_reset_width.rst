Detector: reset far longer than 55 ps
=====================================

The detector was cut from 48 to 23 MOSFETs. Each half is a dynamic stage: a node x is precharged while its input
is low, the input's rising edge then pulls the output node y low, and x is discharged by a two-NMOS stack whose
gates are up and dn, which ends the pulse. The reference half's precharge passes an extra PMOS that a weak
dynamic latch (hold) keeps off from enable until the first dn pulse. The latch is refreshed by every later dn
pulse.

With 1 um precharge devices, x of the reference half reached only 0.7 to 0.8 V at ss_hot within the low half of
the reference, y then fell slowly against its own pull-up, and consecutive pulses ran together. Both
precharge PMOS were widened to 2 um and the reset stacks to 2 um, after which every corner gives one pulse
pair a period.

The reset is still far over its budget. At aligned inputs, on a bench with edge drivers and 4 to 6 fF on each
output, up and dn overlap for 120 ps at tt and 171 ps at ss_hot, against 55 ps at ss. The delay from the
reference edge to up is 140 ps at ss_hot. The reset loop passes three gates (the stack, the pull-up of y and
the output inverter) and each stage drives the pump's switch gates or the stacks of both halves, about 35 ps
a stage at tt. Smaller stacks (1 um) lengthened the reset to 144 ps, and smaller output inverters to 126 ps.
Meeting 55 ps at ss needs a reset path of fewer, lightly loaded stages, with the pump drivers moved behind it.
