Review targets
==============

The review targets are make targets that run one bench at tt through ``signoff sim``. Each writes its output to
``doc/review/``. The table gives what was run for this cut of the design, and what was not.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Target
     - Finding
     - Result
   * - ``review-r2``
     - R2, C2, C3: one fine STOP edge at R + D for every STOP position, and the delay from R to strobe 1
     - Run with 20 ps steps over one lap (``make review-r2 STEP=20``), output in
       ``doc/review/r2_tt_step20ps.txt``: one fine STOP edge at each of the 21 points, R to strobe 1 in 667 to
       673 ps, which is the open second-review case 2. The 5 ps and 1 ps steps and the other corners were not run.
       The fine-select bench drives the phases from its own sources, not from the coarse ring.
   * - ``review-r6``
     - R6: detector reset width and charge per cycle
     - Not run for this cut. The detector and pump were being reworked, and the loop does not lock yet.
   * - ``review-r8``
     - R8: STOPs at 1.7 and 2.3 ns, code0 equal to the single-STOP code
     - Not run. The whole circuit does not convert yet.
   * - none yet
     - R3, R5, R7, R9, C1, C6
     - Not built. Each stands in ``signoff/pending`` with its reason.
