coarse_element, attempt 3: self-restoring mux, latched reset
============================================================

Design
------

This was the version in cells/coarse_element.sch before attempt 4. The mux node m is a NAND3 of a, sel and yk, where yk is
the inverse of y. The rising edge of a pulls m low, m turns on the output PMOS, and y rises. Once y is
high, yk falls, opens the pull-down stack and turns on a 4 um PMOS that restores m, so m and its tuning
caps recharge during the pulse and not at the reset. A latch on y, set by a window on the rising edge of
rst and cleared once y is low, drives the 3 um reset NMOS. The injection PMOS on y is driven directly by
a window on the rising edge of b. The caps are 4.4 x 4.4 um.

Results
-------

These are the six R1 figures from ``signoff sim signoff/tdc.toml replica_line`` (line_ps, P0 to P4 at the
taps, four element delays).

| corner | vtune | line_ps | budget | remark |
|---|---|---|---|---|
| tt | vdd | 256.6 | | four clean pairs, 255.9 to 257.0 |
| tt | 0 | 614.6 | | E0 fires on every second reference edge |
| ss_hot | vdd | 367.5 | at most 340 | E0 skips edges, pairs 354 and 381 |
| ss_hot | 0 | not valid | | pairs 261 and 592, E0 skips edges |
| ff_cold | vdd | 155.6 | | four clean pairs |
| ff_cold | 0 | not valid | at least 440 | pairs 34, 201 and 534, E0 skips edges |

These runs were made before the dummy reset load on P2 was added to replica_line. With it, the tt
figure at vtune = vdd is 247.4 ps, which is lower than before and shows how much the line still depends on
the reset timing of E0.

In a closed ring the element runs at about half speed. At tt with vtune = vdd, ring_start gives a period of
504 ps and vernier_rings gives t_fast = 125.9 ps against t_replica = 60.8 ps, with t_slow / t_fast = 1.023.
The pulse of each element (2T plus the reset path) is still too long to be over before the next lap sets it.

The line also fails at tt with vtune = 0.45 V (P0 edges are lost), so the locked vtune at tt could not
be found. It lies between 0.45 V and 0.6 V, where line_ps is 250.

Cause
-----

Three faults remain, and each was seen in the waveforms:

- The reset window (rst and its delayed inverse) lasts about 90 ps at tt, and the reset latch holds
  until the window ends. When the line is tuned long, the window of E0 still holds y low when the next
  reference edge arrives, so that edge is lost.
- The delay depends on the previous pulse. At ff_cold with vtune = 0 the second and later waves are 10
  to 20% faster than the first, because m and the caps behind the switches are not fully recharged
  before the next set.
- The untuned delay at ss_hot (about 90 ps an element) is over budget, and a larger stack lowers the
  tuned delay at ff_cold in proportion, so the ratio of the two (1.2 to 1.3) is what must improve.

Change
------

Shorten the reset path from the rising edge of rst to y low, because it sets the ring period. Shorten the reset window to one gate delay and let the latch alone hold the reset, with a set path fast
enough to latch inside that window. Give the restore PMOS its own fast inverter of y. Raise the tuning
range by moving part of the tuning capacitance behind a second internal node, for example a split of the
output stage, so that the stack can stay narrow.
