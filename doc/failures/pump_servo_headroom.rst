Pump: servo amplifier without headroom
======================================

The pump's PMOS source is trimmed by a replica leg whose node r is servoed to the virtual ground (out). The
first servo amplifier had an NMOS input pair. With its inputs at vref (0.6 V) the tail device was left with
less than 0.2 V, and below 0.5 V it had none. On the pump bench the servo lost its tail current, turned the
PMOS source off, and the up charge then pulled vg down, which starved the servo further. The integrator ran
to its top rail within 20 ns and vg settled 200 mV below vref.

The amplifier now has a PMOS input pair with a vbp tail, NMOS diode loads, and one NMOS mirror that turns the
r-side current around into the PMOS trim diode (vpc). Half of the PMOS source is fixed on vbp and half follows
vpc, so that a servo error moves only the trimmed half. The dump node x is held at out by its own follower
with a PMOS input pair for the same reason.
