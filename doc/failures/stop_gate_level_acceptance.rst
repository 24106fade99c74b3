STOP gate: a STOP held across the reopening was accepted
========================================================

The gate's dynamic node y evaluates while STOP is high and the gate is open, and its output stage sets stop_s
whenever y is low and clr is low. With STOP held high from 1 to 6 ns and the gate cleared until 4.64 ns, y was
still low from the first edge, so stop_s rose again as soon as clr fell: a hit with no STOP edge. An edge
detector needs a state that remembers STOP low since the clear.

A node arm now falls with clr and rises only through a PMOS pair gated by STOP and clr, so it rises once clr
has ended and STOP is low. arm is one gate of y's evaluation stack, and while arm is low a small PMOS holds y
high. The shut-gate clear of stop_s (two NMOS) went, because with y held high it would have cleared an accepted
hit whenever arm leaked low while STOP stayed high.

Two sizing attempts failed on `stop_gate` before the figures below:

- With 0.3 um arm pull-up devices, arm took more than 150 ps to rise at ss_hot after the clear, and a STOP
  150 ps after the clear's end was not accepted at all.
- With arm below the open input in the stack, the node between y and arm charged to vdd through the open
  device while the gate was shut, and an acceptance after a long clear came 12 ps (tt) to 19 ps (ss_hot) later
  than one after a short clear. arm now sits next to y.

`signoff sim signoff/tdc.toml stop_gate` (schematic) now gives no false acceptance at tt, ss_hot and ff_cold,
STOP to stop_s of 81.6, 82.9 and 83.3 ps at tt for the three accepted edges (128.6 to 132.6 ps at ss_hot,
55.6 to 56.4 ps at ff_cold), and arm rises 70, 113 and 45 ps after the clear.
