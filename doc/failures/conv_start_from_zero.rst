Whole-circuit runs: the DLL thrown off its lock at the start
============================================================

The conversion benches set vctrl to the locked value and the bias to a run of the bias alone, and started
every other node at zero (`uic`). Within 5 ps the bias generator, whose inner nodes started at zero, had
collapsed (vbn from 0.45 to 0.19 V), and it took about a nanosecond to come back, while the pump's servo, the
integrator's capacitor (its inner node at zero) and the preset (its gate at zero, so on) started far from
their operating points. vctrl left the lock point at once. In the conv_4p05 run at tt made after the
co-simulation fix (schematic), it went from 0.58 to 0.96 V within 1 ns and then to 0.18 V, and the coarse lap
was 327 to 372 ps instead of 400 ps, so the code was 64 LSB off.

Three starts were tried, each in a run by hand of the conversion deck at tt (schematic):

- No `uic`, with vctrl, the bias and the virtual ground held while ngspice finds the operating point: gmin
  and source stepping fail, and the transient operating point converged with the first pump and OTA but
  failed (timestep too small) once they were resized.
- `uic` with every node of the bias, pump and integrator set from a run of those blocks alone, but not the
  preset: the preset's gate started at zero and pulled vctrl to 1.24 V within 0.4 ns.
- No `uic`, with every node of the bias, pump, integrator and preset held (capacitors' inner nodes too):
  the transient operating point converged in under two minutes, and vctrl started at 0.5815 V and held it
  until the first reference edge.

Fix: the last of these. What still moves vctrl at the start is the unmatched first reference edge of an
empty replica line (see the DLL integrator note).
