OTA: output range too narrow for a mid-range lock
==================================================

The first integrator reached only 0.28 to 0.80 V at tt, where the output range is read as the span over which
the open-loop gain stays above half its peak. Its PMOS output cascode (8/0.5 um at 20 uA) ran at a source-gate
voltage of 0.59 V, so it left the saturation region about 0.18 V below its source, and the folding source above
it already had only 0.22 V. At ss_hot the top of the range was 0.71 V, 0.37 V below vdd.

The cascodes were widened to 40/0.5 um (PMOS) and 12/0.5 um (NMOS), and the bias diodes that set their gates were
widened to 12/1 um (vbcp) and 3/1 um (vbcn), so both cascodes run near weak inversion and the folding sources
keep about 0.12 V. The wider cascodes lowered the pole at the folding node, and the phase margin with the
loop load fell from 61.5 to 54.6 degrees at tt (unity gain at 93 MHz). The tail was then halved to 20 uA and
the folding sources cut to 30 uA, which keeps 20 uA in each output branch and lowers the unity-gain frequency
to 59 MHz. The phase margin at tt is then 64.7 degrees.

.. list-table:: Output range after the change (open loop, 1 pF load)
   :header-rows: 1

   * - corner
     - temperature (C)
     - out_min_v
     - out_max_v
   * - tt
     - -20 / 85
     - 0.201 / 0.255
     - 0.975 / 0.945
   * - ss
     - -20 / 85
     - 0.176 / 0.231
     - 0.890 / 0.851
   * - ff
     - -20 / 85
     - 0.221 / 0.276
     - 1.063 / 1.041
