Fine counter: NMOS pass gate in the pattern latch
=================================================

The pattern latch was first a single NMOS between the two inverters of each stage, gated by run. A
high passed as vdd less a threshold with body effect, about 0.66 V at tt, and the output inverter then
drove pat1 to pat3 to 0.3 to 0.6 V. Each stage now has a full transmission gate (the PMOS gated by
halt).
