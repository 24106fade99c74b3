Lead flag: set path does not track the gate at ss_hot (open)
============================================================

The flag's set stack now has its foot on the delayed clear, so the set no longer fights the clear and can
be made wide. With a 1.5/3 um set stack and a 5/1 um output inverter the flag rose in 55 ps (10 to 90%) and
the set path took 63 ps, but against a 63 ps lead_gate a stage then reported a lead from 16 ps of lag
onwards. A 1/2 um stack (set path 74 ps) still gave a decision at 6 ps of lag. The sampler samples a
rising d about 17 ps after its clock crossing, so the set path must be about 25 ps slower than the gate.

With a 0.8/1.6 um stack the set path takes 90 ps against 63 ps for the gate at tt, and a stage reads a
lead from 5 ps (between 4 and 6 ps) of lead. At ss_hot the narrow stack slows far more than the gate (146
ps against 77 ps), and the stage reads no lead at all up to 40 ps of lead. A gate whose first stage copies
the set stack tracked better (153 ps against 171 ps at ss_hot), but then the clear, 200 ps after the fast
tap, came before the sampler had decided and the stage again read no lead.

The clear inverter's NMOS is now 0.4/0.5 um. With 0.3 um the flag was still set 520 ps after the fast tap
at ss_hot. The delay of the set, of the gate and of the clear must be designed together across the
corners, with the sampler's sampling instant as the reference.
