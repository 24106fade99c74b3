TSPC flip-flop: shared clocked foot
===================================

To stay within 11 devices, stages 2 and 3 shared one clocked NMOS foot. While the clock is low, y
is precharged and the foot node connects it to qb through the two NMOS whose gates are x and y. With
x high, a low qb was charged to 0.46 V in every low phase at tt. The divider still toggled, because
qb was read again within 200 ps, but a held value would be lost.

Each stage now has its own clocked foot. With the reset devices and the output inverter the cell has
13 MOSFETs, two over its budget of 11. The fine counter's toggle stages had the same fault in their
PMOS form (a shared clocked head let the cleared y drain a high output to 0.66 V before the first
edge) and were changed the same way.
