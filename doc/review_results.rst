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
       follow, so it is an error of the code and not a fixed offset. The 5 ps and 1 ps steps were not run. The
       bench drives the phases from its own sources, not from the coarse ring, and reads its crossings at half the
       corner's supply.

       At ff_cold (``STEP=20``, stopped after 13 of the 21 points): one fine STOP edge at each point, 134 to
       143 ps from the counted phase to strobe 1, and 229 to 238 ps from the reference tap to strobe 1. At
       ss_hot no point decides: the bench's phase pulses reach only about 0.73 V at the sampler inputs, all four
       samplers read 0 and no fine STOP edge comes. Both runs were made without the logic's pin loads of R42 in
       the bench, and before the capture flip-flops moved from strobe 1 to a clock buffer of their own. The lap
       capture's window is judged by the ``lap_capture`` bench, not by this target.
   * - ``review-r3``
     - R3, R13: the fine count against the residue, with the real Vernier rings
     - Run (``make review-r3``), output in ``doc/review/r3_tt.txt``: the fine stage from its one-shots (bench
       sources a residue r apart, 30 ps edges through 100 ohm) with the real rings, lead flags, samplers and
       counter at the locked vctrl, r from 60 to 240 ps in 5 ps steps. Missed: 13 of the 37 points are more than
       1 LSB from r / 12.5 ps (whole-LSB offset 0), the worst by 2.4 LSB, and the largest step between
       neighbours is 2 (no jump of 4). The count never shows a pattern of 3: it steps from laps k, pattern 2 to
       laps k + 1, pattern 0, 15 to 20 ps early, at every stage-4 boundary (80, 135 and 185 ps), and the last
       three points (230 to 240 ps) fall back by a lap. The other corners were not run.
   * - ``review-r5``
     - R5: the START path to the reference edge against the STOP path to the fine stage
     - Run (``make review-r5``), output in ``doc/review/r5_tt.txt``: the input buffers, START latch, coarse ring,
       STOP gate, samplers, lap counters, delay cells and fine select of the core, with the ring at vctrl = vdd / 2
       and the element delay taken from the run's own edges. The STOP path to the fine START less the START path
       to R and R's path to the fine STOP is -15.1 ps for a 0.3 ns interval and -8.3 ps for 1.7 ns, -0.93 LSB
       on their mean. That is the input paths' part of N_offset (-5); the fine count's zero gives the rest. The
       6.7 ps between the two intervals is the branch of fine select that the reference edge takes (R2). The
       other corners, where the spread across corners is judged (at most 10 ps), were not run.
   * - ``review-r6``
     - R6: detector reset width and charge per cycle
     - Run while designing, not through the target: reset 118 ps at tt and 183 ps at ss_hot against 55 ps at ss,
       UP against DOWN charge -0.17% at tt with four pump units, and -1.47% at tt with the two units that steady
       the loop. At ss_hot the bench's pulses overran its half-period split, so the
       charge figures there are not valid.
   * - ``review-r8``
     - R8: STOPs at 1.7 and 2.3 ns, code0 equal to the single-STOP code
     - Run at tt with the design before the detector's DOWN on-time trim, output in ``doc/review/r8_tt.txt``:
       code0 135 against T / 12.5 ps = 136 (1 LSB), no coarse-code error, and the STOP 0.6 ns after the first was
       dropped (valid1 stayed low to the end of the 20 ns run). The single-STOP run of that design state was
       stopped before its end, so code0 was not compared with it in one design state; the CI run's conv_1p7,
       after the trim, also gave 135 for its first hit.
   * - ``crossed``
     - Crossed corners: slow and cold (ss, 1.08 V, -20 C), fast and hot at low supply (ff, 1.08 V, 85 C), and the
       passives against the transistors (ss with bcs passives at 85 C, ff with wcs passives at -20 C)
     - Run by hand for ``stop_gate``, ``replica_laps``, ``ring_start``, ``tspc``, ``sampler``, ``lead_stage`` and
       ``bias_start``, output in ``doc/review/crossed.txt``. The crossed corners are in
       ``benches/crossed_corners.toml``, which CI does not run.
   * - none yet
     - R7, R9, R19, R22, C6
     - Not built. Each stands in ``signoff/pending`` with its reason.
