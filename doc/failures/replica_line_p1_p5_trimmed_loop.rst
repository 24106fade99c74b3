Replica line read from P1 to P5 under the trimmed detector
==========================================================

The replica line was read from P1 to P5, with a seventh element as e5's reset supplier and two tap buffers on
every node of the line and the coarse ring. In the open line this did what it should: ``ring_line`` at tt
gave the coarse ring's lap within 0.25 to 0.53% of the line's P1 to P5 delay at 0.45, 0.58 and 0.75 V
(0.9976, 0.9968, 0.9947), where the line read from P0 runs about 1% fast, and ``vernier_lsb`` gave 12.13 ps
with fast over replica 0.9946 at a lock of 0.620 V.

The whole circuit did not. In ``conv_4p05`` at tt the rings' tuning sat at about 0.626 V through the
conversion, 6 mV above the open line's lock, so the ring ran about 1% fast (99.05 ps an element over 42
edges), and the codes read high: 334 against 324 (10 LSB) at 4.05 ns, 1046 against 1032 (14 LSB) at 12.9 ns,
143 and 1760 against 136 and 1736 at 1.7 and 21.7 ns, and ``conv_0p3`` named one ring edge too many. The
detector's DOWN on-time is trimmed so that the loop holds a line read from P0 at 400 ps. P1's edge is a ring
edge, sharper than P0's, so the same trim leaves the loop short. The input paths moved by only 1.6 LSB
(``review-r5``: +8.8 ps against -11.7 ps before). With the line and the coarse ring as before and everything
else of the same tree, ``conv_4p05`` gave code 324 against 324.

The line stays read from P0 to P4, with one tap buffer a node on the line and the coarse ring, until the
loop's static error is removed at its causes, because a line read from P1 needs a detector and pump that
balance by design, not a trim made for P0.
