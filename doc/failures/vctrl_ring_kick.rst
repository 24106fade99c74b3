Rings on vctrl: the tuning switches' charge moved the control voltage during a conversion
=========================================================================================

Every ring took its tuning gates straight from vctrl, the integrator's output. vctrl is a high-impedance
node above the loop's bandwidth: the OTA answers in nanoseconds, and the loop capacitor ties vctrl to the
virtual ground, not to a supply. When a ring starts or stops, the eight or nine tuning switches of each
element carry their gate charge with the element's node, and that charge moved vctrl.

In a conv_0p3 run at tt (schematic, made while designing, DLL started from its running state with its output
held), vctrl fell from a mean of 0.605 V to 0.519 V within 1 ns of the Vernier rings' start at 3.5 ns and came
back to 0.59 V only when they stopped at 6.3 ns. The Vernier laps were 470 and 430 ps against 450 and 400 ps,
so the fine LSB was about 7% long for that conversion. In a conv_4p05 run the coarse ring alone pulled the mean
from 0.61 to 0.56 V in the 4 ns after START, and its laps grew from 398 to 418 ps. The pump's pulses also left
about 20 mV of ripple on vctrl each reference period (dll_lock prints vctrl_ripple_mv), against the plan's 1 mV.

Fix: the rings take their tuning voltage vctrl_r from vctrl through a low-pass of about 10 ns, a kit rhigh
resistor of about 5 kOhm and a 2 pF MIM capacitor. The rings draw no DC current, so vctrl_r equals vctrl at
DC; the replica line stays on vctrl inside the loop. The rings' switching charge now lands on 2 pF, and the
pump's ripple at 2.5 GHz is filtered about 300 times. ota_loop and dll_closed carry the same low-pass as the
OTA's load.
