OTA loop bench: false operating point from a servo
==================================================

The first loop-gain bench held vctrl at the lock voltage with a slow servo (a transconductor into a 1 F
capacitor) that drove the OTA's inverting input. The operating point converged to a state with that input at
-5 V, where the OTA's disable switch conducted and pulled vref below ground. The gain and phase that followed
were meaningless.

The bench now finds the input level with a dc sweep of the test source around vref, reads the output range
from the same sweep, sets the source to the level that gives vctrl = vlock and only then runs the ac analysis.
