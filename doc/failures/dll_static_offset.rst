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
