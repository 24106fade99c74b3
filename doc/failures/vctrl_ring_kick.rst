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
pump's ripple at 2.5 GHz is filtered about 150 times. ota_loop and dll_closed carry the same low-pass as the
OTA's load.

What the low-pass costs, and the sizes tried (runs at tt, schematic, after the DOWN on-time trim):

- 2 pF behind about 5 kOhm (the present one): in a conv_0p3 run the rings' control voltage held within 0.5 mV
  until START and dropped by 12 mV while the Vernier rings ran; conv_4p05 came within 3 LSB. The OTA's phase
  margin in the loop (ota_loop, which the trim does not touch) is 83 to 132 degrees at tt, ss_hot and
  ff_cold. From its preset the loop overshot to 492 ps at 64 ns and was at 414 to 423 ps at the end of
  dll_lock's 101 ns. While vctrl falls at about 8 mV/ns the OTA must also carry about 16 uA into the 2 pF;
  that it cannot, and winds up, is the likely cause, but the OTA's output current was not probed.
- 0.5 pF behind about 20 kOhm: the phase margin at tt and -20 C fell to 56.5 degrees (64.5 at 85 C), below
  the 60 that the specification asks for, so this was not taken further.
- No low-pass, the earlier circuit with the same trim: dll_lock locked in 45.5 ns within 0.11 ps, but
  conv_4p05 came 5 LSB off, over the 3.944 LSB of its row.

The pull-in stays open in signoff/pending; the way out is an OTA output stage that can carry the low-pass's
current while the loop pulls in, or a preset of the rings' capacitor together with vctrl.
