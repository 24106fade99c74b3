Reference: start-up node left at 0.39 V at ss_hot
=================================================

The start-up node st is pulled up by a weak PMOS while en is high and cleared by an NMOS on vbn once the
reference runs. With the clearing device at 1 um by 0.13 um, bias_start (en tied to the supply ramp, scratch
run at ss_hot) settled with st at 394 mV, so the start-up device still pushed current into vbp and the unit
current was 12.9 uA against 9.9 uA without it.

At ss_hot vbn is about 0.46 V, near the threshold of a 0.13 um device, which then conducts less than the weak
pull-up. The clearing device is now 4 um by 1 um, a long device like the reference's own NMOS diode, so it
conducts a multiple of the unit current at the running vbn. st then sat at 8.7 mV at ss_hot and 12.9 mV at tt.

This attempt is not in the tree. Its cells and benches (``pfd_sweep``, ``dll_step``) are kept in the
repository's history at commit bc635b6, and the tree still holds the second cut's loop, because with the
attempt's detector and pump the closed loop settled 41.4 ps short of the period at tt.
