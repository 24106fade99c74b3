Lead flag: stage decision 15 ps late
====================================

With lead_gate sized to match the flag's set path (gate 72 ps, set path 71 ps at tt), one stage still
reported a lead when the fast tap came up to 15 ps before the slow tap. The sampler keeps integrating its
input for about 20 ps after the clock edge, and the flag output rises during that time. The counter bench
read n = 8 for residues of 70 to 90 ps and n = 10 for 65 ps (4.8 to 7.2 due).

The set NMOS of the flag is now 0.6 um and lead_gate has no keeper and wider devices, so the set path takes
about 90 ps against 63 ps for the gate. A stage now reads a lead from about 5 ps of lead upwards, which
also takes up the half code by which the count of leading passes exceeds r / 12.5 ps. Because the
offset comes from the sampler, it follows the sampler across corners, and it must be checked at ss_hot and
ff_cold.
