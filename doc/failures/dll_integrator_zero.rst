DLL: a closed loop that rang and slewed instead of settling
===========================================================

With the loop closed, vctrl did not settle. From the shortest delay at tt (`dll_lock`, schematic) it fell from
1.26 V past the lock point (0.58 V) to 0.28 V, climbed back to 1.06 V and fell again, a cycle of about 70 ns,
with the virtual ground vg up to 0.45 V away from vref. Started at the lock point with every other node at its
operating point (the closed-loop deck run by hand at tt, 30 ns), the line delay still swung from 425 to 352
ps and back.

Cause: the pump charge reaches vctrl through the integrator's feedback capacitor before the OTA can answer,
with the wrong sign, which is a right-half-plane zero at gm / Cf. With an input pair of 10 uA a side, gm / Cf
was about 1.3e8 rad/s, less than twice the loop's unity-gain frequency (about 7e7 rad/s with four pump units),
so the loop lost most of its phase and slewed.

Fix: the pump has two units instead of four (its replica and replica switches halved in ratio with it), and
the OTA's input pair runs at 20 uA a side with its folding sources raised to keep 20 uA in the output branch.
The zero is then about seven times the loop's unity-gain frequency. The same run by hand from the lock point
(made before the replica switches were halved) then stayed within 25 ps of 400 ps after the first nanosecond, rang once (16 ps at 8 ns) and held 400 to 404
ps from 16 ns on. The phase margin of the OTA in its loop at tt fell from 68 to 60.4 degrees (`ota_loop`,
85 C), and the pump's UP and DOWN charge now differ by -1.47% at tt (`pump`), against 0.5%.

Not yet fixed: the first comparison after a start from the lock point is an unmatched reference edge (the
line is empty), which gives one UP pulse of about 530 ps and the ring above, and the settled line sits 2 to
4 ps long.
