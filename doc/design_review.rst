Design review
=============

The plan of teal-vernier was reviewed before design work by reviewers who had no part in it and who worked
concrete cases through it. A second reading of the plan against the specification found six more cases. Every
finding below held for the plan as it stood, and the design was changed at the cause. The last column names the
run that covers each finding now, or says why none does yet. What the review targets gave is in
``doc/review_results.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The coarse element could not reach 100 ps at ss_hot: every phase node drove five loads, which gave about
       147 ps a stage and a replica line that stayed at its preset.
     - Serious
     - The ring path's mux is an inverter with a small injection device, one tap buffer carries every other load,
       both stages are skewed for the leading edge, and the switches' off capacitance is counted.
     - ``dll_lock`` prints ``line_min_ps`` and ``line_max_ps`` at every corner.
   * - R2
     - A level gate in fine select passed the tail of the previous reference pulse and fired the fine STOP 240 ps
       early, then passed the same phase every lap.
     - Serious
     - A one-shot flip-flop clocked by the steered phase with D = settled, and an identical one in the STOP path,
       held until the fine stage is cleared.
     - ``make review-r2``: STOP swept over one lap, one fine STOP edge at R + D. The 1 ps steps around each
       ring edge and the other corners are not run yet.
   * - R3
     - An untracked pulse width broke the lead reading (a lap lost at ff_cold, a false lead at ss_hot).
     - Serious
     - Pulses reset from elements downstream, so the widths track the DLL, and the count freezes at the first
       stage-4 no-lead.
     - Not covered yet: the residue sweep needs a deck of the whole fine stage, which was not simulated yet.
   * - R4
     - The fine LSB was not T_coarse / 8, because Vernier nodes carried other loads than coarse nodes and a
       capacitor-only trim did not scale the device capacitance.
     - Serious
     - Every ring node drives the next element and one tap buffer, the slow element has nine unit tuning
       branches and dummy devices for the ninth eighth of the node capacitance.
     - ``vernier_lsb`` prints ``fast_over_replica`` and ``slow_over_fast`` at every corner.
   * - R5
     - One fixed code offset could not cover START and STOP paths that scale with the corner (2.3 LSB at ss_hot
       on the 0.3 ns interval).
     - Serious
     - The same untracked cells in both paths, so the difference is one fixed value.
     - ``conv_0p3`` at every corner once the circuit converts. The input-path bench is not built yet.
   * - R6
     - The DLL's static error exceeded 2 ps at ss_hot (2% pump mismatch and a 95 ps reset).
     - Serious
     - Detector reset at most 55 ps at ss and DOWN servoed to UP within 0.5%.
     - ``make review-r6`` prints the reset width and the charge per cycle; ``dll_lock`` at every corner.
   * - R7
     - The logic's clock came from the ring, so the gate could not open before START and the logic could not
       re-arm after 256 laps.
     - Serious
     - The STOP gate is hardware opened by the START latch, and the logic runs on ref_clk / 4.
     - ``conv_0p3`` at every corner.
   * - R8
     - A STOP in the dead time re-sampled the pending hit's phase code.
     - Serious
     - The STOP gate sits before the samplers' clock and k is captured on strobe 1.
     - ``make review-r8``: STOPs at 1.7 and 2.3 ns, code0 equal to the single-STOP code.
   * - R9
     - The detector's enable could pair the wrong edges and sit at the preset.
     - Minor
     - At enable the detector holds its reference input until the first feedback edge.
     - ``dll_lock`` at every corner. The sweep of en over one reference period is not built yet.
   * - R10
     - Phase patterns 0000 and 1111 had no defined meaning.
     - Minor
     - 0000 is k = 4 of lap -1 before PH1 first fires, otherwise it and 1111 set the hit's error flag.
     - The decode in the conversion control. Its logic bench is not built yet.
   * - R11
     - The CPU estimate filled the CI aim before layout checks and faults.
     - Minor
     - Measured times replace the estimate, and transients end once their figures are decided.
     - The per-run times in the sign-off logs, reported in the README.
   * - C1
     - Nothing closed the STOP gate at the end of the range, so an echo after 102.4 ns read as a short valid code
       once the 8-bit lap count had wrapped, and a STOP before the next START could pass.
     - Serious
     - The control closes the gate by stopping the START latch at the end of the range, the lap count carries a
       ninth bit into the code arithmetic, and a hit past code 8191 is dropped. A stopped latch holds the gate
       closed until the next START.
     - The code arithmetic in the conversion control. A whole-circuit run across the range end is not built yet.
   * - C2
     - Strobe 1 came later than R + D by the mux and the one-shot, so at ss the lap bits of X or Y could be
       captured after they changed.
     - Serious
     - Both limits of D apply to the whole delay from R to the capture clocks (tap buffer, delay cell, mux,
       one-shot, strobe buffer), and the delay cell is shortened to suit.
     - ``make review-r2`` prints the delay from R to strobe 1. Still open: it is about 670 ps at tt.
   * - C3
     - The fine-select mux could switch onto a phase that was still high and clock the one-shot early.
     - Serious
     - Settled rises only after the mux's selection edge plus hold for the slowest sampler decision, and before
       R + D minus setup.
     - ``make review-r2`` with STOP swept over one lap.
   * - C4
     - In a four-element Vernier ring the element three downstream is the element's own input, so a level reset
       blocked the next set.
     - Serious
     - Every ring element is reset from two elements downstream by a self-ending reset pulse. The slow pulse is
       225 ps plus the reset delay, which still covers the largest lead at a sampler (217.5 ps).
     - The replica line runs of ``benches/replica_line.sp``. The residue sweep is not built yet.
   * - C5
     - The fine START flip-flop read the gate after the accepted STOP had closed it, and closing the gate later
       let a second echo change k.
     - Serious
     - Acceptance is decided once, in a flip-flop clocked by the undelayed STOP with the gate as D. Its output
       clocks the samplers and, delayed by D, starts the fine stage.
     - The conversion benches and ``make review-r8``.
   * - C6
     - Ring elements had no clear, so phases left high at power-up or after a stop blocked the next START.
     - Serious
     - Every ring element has a clear, asserted by the reset and while its ring is stopped.
     - The conversion benches start from reset. A run of two ranges from phases forced high is not built yet.
