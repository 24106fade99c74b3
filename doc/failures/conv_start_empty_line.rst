Whole-circuit runs: an empty replica line kicked the DLL at the start
=====================================================================

The conversion benches started the DLL with its bias, pump, integrator and preset at their locked operating
point, but with the replica line empty. The first reference edge then had no feedback edge to meet, and the
detector answered it with about 400 ps of UP until the line's first pulse arrived. In the CI run of the first
whole-circuit landing (tt, schematic), vctrl fell from 0.581 to 0.543 V within 1 ns and then swung between
0.50 and 0.64 V for more than 12 ns, and the coarse lap wandered from 377 to 433 ps. The codes of conv_0p3 and
conv_12p9 were off by one fixed amount, but conv_1p7, whose reference edge fell in the slow laps, came out 4
LSB further off, and the second hit of conv_1p7 16 LSB.

Three starts were tried, each by hand or in a conversion run at tt (schematic):

- The detector's reference half disarmed at the start (its hold node at vdd), as enable leaves it, in a run
  of the DLL alone: the dynamic node behind it was still precharged from the operating point, so the first
  reference edge fired UP all the same and vctrl fell to 0.485 V by 0.8 ns. Disarming it in full would answer
  the line's first pulse with a whole period of DOWN instead.
- Every node of the DLL from a run of the loop with vctrl held at the lock and the virtual ground at vref for
  ten reference periods, at the phase of the reference where the conversion's run starts, so that the
  replica line carries its pulse. The first kick was gone, but once released the loop moved off the held
  point (vctrl rose from 0.58 to 0.63 V within 0.5 ns of the start in a conv_0p3 run), because the held
  virtual ground and output are not where the free loop sits at that phase.
- The same, then 24 ns of the free loop from there: a free run of the loop alone from the held state
  (scratch deck) moved its line from 399.6 to 404.9 ps within about 20 ns and then held within 0.3 ps to 60 ns,
  so 24 ns reaches the free loop's own lock. In the conv_0p3 run made so, the rings' control voltage moved
  by less than 0.5 mV from the start to START.

Fix: the third. benches/loop_running.sp is those two runs of the loop, and conv.py sets the last point of the
free run as the initial state of every DLL node of the whole circuit. It costs about 6 minutes a run at tt.
