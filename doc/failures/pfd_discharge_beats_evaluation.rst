Detector: x emptied before y had fallen at ss_hot
=================================================

With x discharged by its input and its own output, each through 1.5 um devices, and 1 um evaluation stacks,
the detector and pump sweep was monotonic from -200 to +140 ps at tt but not at ss_hot, where even errors
between -80 and +10 ps gave charges in the wrong order (scratch runs, 15 phase errors).

At ss_hot the evaluation stack needed more than the 100 ps that the input pulse stays high to pull y down
through the output inverter's and the pump's gates. up crossed its threshold while upb was still at 0.5 V,
the discharge then emptied x, the evaluation stopped and upb floated at 0.35 to 0.45 V. up then crept up over
200 ps, so each pulse's charge depended on how far y had fallen.

The discharge devices were cut to 0.4 um and the evaluation stacks widened to 2 um, so y falls before x
empties. Wider evaluation stacks (3 um) with 1 um disarm devices broke the disarmed state instead: with xu
held at 0.3 V against its precharge, the reference side fired while disarmed. The disarm device is now 2 um.

This attempt is not in the tree. Its cells and benches (``pfd_sweep``, ``dll_step``) are kept in the
repository's history at commit bc635b6, and the tree still holds the second cut's loop, because with the
attempt's detector and pump the closed loop settled 41.4 ps short of the period at tt.
