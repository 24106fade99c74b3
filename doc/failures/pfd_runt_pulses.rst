Detector: runt outputs, DLL does not lock
=========================================

The first detector formed each output as a NOR of its own core output and the other side's, so that the
pulse at aligned inputs lasted one inverter delay. In this kit that pulse never passed half of vdd, and the
pump saw nothing near lock. The closed-loop bench at tt stayed at vctrl = 1.14 V with the line 88 ps short.

The gate was removed and each output now follows its own edge stage. An output rises about 160 ps after the
detector input and about 250 ps after the edge of the bench source. That latency is the same on both sides and
does not matter to the loop.

The second cut measured 20 fC against 14 fC a cycle (-32%) on the pump bench, and that figure was wrong for
two reasons. The bench gave each direction its own pump with the other direction held off. The pump servo
balanced the currents into its dump node, so it balanced each of those pumps to its own duty cycle and not to
the duty cycle of lock. The servo amplifier also had diode loads and a gain near one. The pump was redesigned
(see ``pump_servo_headroom.rst``) and the bench now drives every pump from two detectors half a period apart,
so that every pump switches as at lock.
