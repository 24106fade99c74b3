DLL: settles 2.5 ps short of 400 ps
====================================

On the replica line of the first cut (nine elements) the closed loop at tt starts at 304 ps with vctrl at vdd
and reaches 398.4 ps about 60 ns after enable. It then settles at 397.5 ps with vctrl at 0.213 V (11 mV of
ripple peak to peak), so the P0 to P4 delay stays 2.5 ps short and the 2 ps window is never held for 20 ns.
The mean over the last 20 ns of a 70 ns run is 3.6 ps short.

Two causes are known. The pump delivers a net -0.09 fC a cycle at aligned inputs (see the note on the pump's steering dead time), which the loop cancels with about 1.3 ps of lead on fb. The line also
needs vctrl near 0.21 V for 400 ps, which is below the OTA's output range (0.26 V at -20 C, 0.31 V at 85 C).
There the OTA has little gain and vg sits about 5 mV above vref, which shifts the switching thresholds of
the pump.

To remove the offset, move the lock point of the line into the OTA's range (about 0.4 to 0.6 V) or widen
the OTA's output stage downward, then set the driver skew of the detector again from the net charge on the
pump bench.

Second cut: 4.9 ps long at tt
-----------------------------

With the line locking mid-range (vctrl 0.58 V) and the pump halved to steady the loop, the closed loop at tt
settled 4.9 ps long (dll_lock in the CI run of the first whole-circuit landing, 4.94 ps; a free run of the loop
from its lock point, scratch deck, 404.9 to 405.1 ps over 24 to 60 ns). The pump bench gave -1.47% between
UP and DOWN charge at equal inputs, which accounts for only about 1.7 ps of it; the bench holds the virtual
ground off vref (0.589 V against 0.601 V), so it does not show the closed loop's balance.

The detector's DOWN on-time is set by the weak pull-down (MN6D) of its dnb driver. Free runs of the loop from
the same lock point for 30 ns at tt (scratch decks, schematic) put the line at 405.0, 400.1, 393.3, 382.9 and
374.7 ps for 0.37, 0.34, 0.30, 0.24 and 0.18 um. MN6D is now 0.34 um: the line holds 400.1 to 400.5 ps from 12
to 30 ns, with vctrl at 0.581 V. The trim is steep (about 1.7 ps for 0.01 um), so it will move with the corner;
the reset width (118 ps at tt against 55 ps at ss) is still the root, and stays in signoff/pending.
