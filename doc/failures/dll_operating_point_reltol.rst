DLL benches: no operating point at reltol=1e-4
==============================================

The operating point of a replica line with its tuning switches open (vctrl at vdd) did not converge with the
sign-off options (``method=gear reltol=1e-4``). Every node came out as NaN and ngspice fell back to a transient
operating point that failed as well. The capacitor side of each PMOS switch is held only by junction leakage,
so the matrix is nearly singular at the tight tolerance.

The DLL benches that carry a replica line set ``.option rshunt=1e12``. The 1 pA a volt that it adds is far
below the pump current and does not move the lock point.
