Review targets
==============

The review targets are make targets that run one bench at tt through ``signoff sim``. Each writes its output to
``doc/review/``. The table gives what was run for this cut of the design, and what was not. Every figure comes
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Target
     - Finding
     - Result
   * - ``review-r2``
     - R2, R20, C3: one fine STOP edge for every STOP position, and the delay from the counted phase to strobe 1
     - Run with 20 ps steps over one lap (``make review-r2 STEP=20``), output in
       ``doc/review/r2_tt_step20ps.txt``: exactly one fine STOP edge at each of the 21 points, 200 to 225 ps from
       the counted (delayed) phase to strobe 1, and 237 to 263 ps from the reference tap to the fine STOP edge. That
       last delay depends on the steered branch by up to 26 ps (about 2 LSB), which the fine START path does not
       follow, so it is an error of the code and not a fixed offset. The 5 ps and 1 ps steps and the other corners
       were not run. The bench drives the phases from its own sources, not from the coarse ring.
   * - ``review-r6``
     - R6: detector reset width and charge per cycle
     - Run while designing, not through the target: reset 118 ps at tt and 183 ps at ss_hot against 55 ps at ss,
       UP against DOWN charge -0.17% at tt with four pump units, and -1.47% at tt with the two units that steady
       the loop. At ss_hot the bench's pulses overran its half-period split, so the
       charge figures there are not valid.
   * - ``review-r8``
     - R8: STOPs at 1.7 and 2.3 ns, code0 equal to the single-STOP code
     - Not run. The whole circuit now runs a conversion to its valid code, but the code is not yet right.
   * - none yet
     - R3, R5, R7, R9, R19, R22, C6
     - Not built. Each stands in ``signoff/pending`` with its reason. The residue sweep of R3 was run with bench
       sources in place of the rings (``lead_sweep`` at tt): 11 of 37 points missed, with jumps of 4 or more near
       the stage-4 boundaries.
