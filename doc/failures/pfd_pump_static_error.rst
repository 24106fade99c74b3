Detector and pump: UP charge in excess at zero phase error
==========================================================

With the detector of 22 MOSFETs and the pump of the second cut, the sweep (``pfd_sweep``) gives net UP charge
at zero phase error at every corner, so the loop settles where the feedback edge leads. The net charge crosses
zero at about -55 ps at tt, -80 ps at ss_hot and -65 ps at ff_cold. At tt the charge is -0.86 fC a period at
zero error against a slope of about 14.5 fC/ns. ``dll_step`` at tt shows the same: from the replica line's
lock the closed loop moved towards a 47 ps lead within 40 ns. ``dll_closed`` at tt came down from the preset
without overshoot and settled with the line 41.4 ps short of the period (vctrl 0.667 V, 9.5 mV of ripple).
The pump bench reads the UP and DN charges of one pulse each as 2.02 and 0.57 fC at tt and 3.82 and 2.14 fC
at ss_hot, with the virtual ground 50 mV and 180 mV below vref because the integrator keeps ramping.

The pump's idle current at the virtual ground is 0.5 nA, its dump node sits 21 mV from vg and its servo
holds, so the excess comes from the switching. Two causes were found:

- The UP dump switch is driven by upb, the detector's y node, which falls one stage before up rises. The
  sink is then open for about 25 ps, its node sinks, and up's switch recharges it from the virtual ground.
  Driving the dump switch from an inverter on up inside the pump (make before break, as the DN side is)
  moved the zero crossing at tt from -55 to -45 ps, with 26 MOSFETs in the pump.
- UP's switch sees up, one inverter after y, and DN's switch sees dnb, y itself. y falls through the
  evaluation stack and rises through the reset PMOS more slowly, so up stays high longer than dnb stays low.

Both switches must take their on-time from the same stage. That needs one more inversion on one side, either
a detector output stage that gives both polarities from the same node, or a pump whose UP and DN switches
are of one type. The pump must also lose two devices to stay within 24.

This attempt is not in the tree. Its cells and benches (``pfd_sweep``, ``dll_step``) are kept in the
repository's history at commit bc635b6, and the tree still holds the second cut's loop, because with the
attempt's detector and pump the closed loop settled 41.4 ps short of the period at tt.
