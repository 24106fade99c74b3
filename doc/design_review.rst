Design review
=============

The plan of teal-vernier was reviewed before design work by reviewers who had no part in it and who worked
concrete cases through it. A second reading of the plan against the specification found six more cases (C1 to
C6), and the runs of the first transistor cut showed six faults of the plan (R12 to R17). A review of the revised
plan then found R18 to R23, of which R20 to R22 repeat C2, C5 and C1. Every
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
     - A one-shot in each path, held until the gate is reopened. Each is a footed dynamic node with a keeper: the
       fine STOP foot opens at stop_d, after the samplers have settled, and the first steered phase edge after it
       fires the node. It is level-sensitive once its foot is open, which is safe while the previous pulse of the
       steered phase has ended by then (residue below 400 ps less the pulse width).
     - ``make review-r2``: STOP swept over one lap in 20 ps steps at tt, one fine STOP edge at each of 21 points.
       The 5 ps and 1 ps steps and the other corners are not run.
   * - R3
     - An untracked pulse width broke the lead reading (a lap lost at ff_cold, a false lead at ss_hot).
     - Serious
     - The pulse is one element plus the reset delay in every ring, so its width tracks the DLL, each stage holds
       its lead in a lead flag, and the count freezes at the first stage-4 no-lead.
     - ``make review-r3`` (the real rings from bench one-shots) at tt: 13 of 37 residues more than 1 LSB off,
       the worst 2.4 LSB, no jump of 4. ``lead_sweep`` (bench sources in place of the rings): n about 3 codes
       high, one jump of 4. The other corners are not run.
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
     - ``make review-r5`` at tt: -0.93 LSB (-15.1 and -8.3 ps at 0.3 and 1.7 ns), the input paths' part of
       N_offset. The spread across corners is not run yet; ``conv_0p3`` at every corner.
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
     - The STOP gate sits before the samplers' clock and holds the accepted STOP until the logic has stored the
       hit, so the samplers keep k.
     - ``make review-r8``: STOPs at 1.7 and 2.3 ns at tt, code0 135 against 136 and the second STOP dropped;
       the comparison with the single-STOP code of the same design state was not made.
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
   * - R12
     - An element reset from two elements downstream had one element delay minus the reset path to re-arm, so
       at the 400 ps reference the replica line's pulses grew every period until they were lost.
     - Serious
     - Handshake element: the mux is a NAND of a, sel and the element's own yk, and the latch on y is reset by
       the next element's phase as a level. Every margin is then about one element.
     - ``replica_laps`` and ``ring_start`` at tt at 0.30, 0.58 and 0.90 V: ten laps with no lost pulse. Not run
       yet at ss_hot and ff_cold.
   * - R13
     - A Vernier element reset from three downstream could not be reset at all in a four-element ring.
     - Serious
     - The same handshake element in both Vernier rings, and a lead flag per stage (set by the slow tap,
       cleared after the fast tap) read by a sampler clocked through a gate matched to the flag's set path.
     - The residue sweep of R3 (``make review-r3``) at tt: missed, 13 of 37 points, see R3 and R16.
   * - R14
     - The tuning capacitors carried charge from one pass to the next, so the first pass after idle was slower
       than the steady state and every later code was offset.
     - Serious
     - A PMOS precharges the tuning capacitor from vdd while the element's input is low, so every pass starts
       from a full capacitor.
     - ``ring_start`` at tt: first pass within 0.2% of the tenth lap at 0.30, 0.58 and 0.90 V, and at ff_cold
       at 0.30 V.
   * - R15
     - The lock point sat at the end of the tuning range, below the OTA's output range.
     - Serious
     - Tuning sized so that the line locks mid-range (0.58 V at tt), inside the OTA's range of about 0.2 to
       0.95 V.
     - ``dll_lock`` prints ``vctrl_lock_v`` and the line at the OTA's limits, ``ota_loop`` the range at both
       temperature ends. The reach at ss_hot and ff_cold is still missed (see ``signoff/pending``).
   * - R16
     - The sampler was far slower than the budgets built on it, so the fine count froze a lap late.
     - Serious
     - The sampler's budget stands and is measured.
     - ``sampler`` prints clock to q against separation. Still missed at tt, see ``signoff/pending``.
   * - R17
     - CI could not finish with the first cut's device count.
     - Serious
     - Element budgets (16 MOSFETs in the coarse element against 45 before) and short lock searches.
     - The run times in the README. A whole-circuit run at tt takes about 41 to 46 ms a 0.5 ps time point with
       1046 MOSFETs (about 26 minutes for conv_4p05); the runs that had never finished were hung in ngspice's
       Icarus shim, not slow.
   * - R18
     - A held start level fired the first element of a ring twice, which at ff_cold could lock the loop on a
       200 ps line.
     - Serious
     - Every ring and the replica line are started through b by one start_pulse design.
     - ``dll_lock`` prints ``p0_pulses_per_period``: 1 at tt and at ff_cold from the preset (CI run, schematic).
       ss_hot has no lock point inside the OTA's range yet.
   * - R19
     - The phase overlap was narrower than the spread of the samplers' sampling instants.
     - Serious
     - The reset delay is at least 30 ps at ff_cold.
     - 32 ps at ff_cold at 0.30 V, from a waveform run of the ring. The 1 ps sweep across the falling edges is
       not run.
   * - R20
     - Strobe 1 came later than R + D by the mux, the one-shot and the strobe buffer.
     - Serious
     - The lap counters count the phases after the delay cells, so strobe 1 follows the counted edge by the
       one-shot and its buffer alone.
     - ``make review-r2`` prints the delay from the counted phase to strobe 1: 200 to 225 ps at tt.
   * - R21
     - The fine START flip-flop read a gate that its own STOP had closed.
     - Serious
     - Acceptance is one evaluation on the undelayed STOP, and its output is held until the logic clears it.
     - The conversion benches and ``make review-r8``.
   * - R22
     - Nothing closed the STOP gate at the end of the range.
     - Serious
     - The logic stops the START latch at 256 laps, the lap count has a ninth bit and a hit past code 8191 is
       dropped.
     - The code arithmetic. The whole-circuit run across the range end is not built.
   * - R23
     - The freeze latch had no margin at ss_hot.
     - Minor
     - Stages 1 to 3 reach the pattern latch through an inverter pair.
     - Not covered: the sweep at ss_hot needs a working sampler first.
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
     - The counters count the phases after the delay cells, so only the one-shot and the strobe buffer lie
       between the counted edge and the capture clocks.
     - ``make review-r2`` prints the delay from the counted phase to strobe 1: 200 to 225 ps at tt.
   * - C3
     - The fine-select mux could switch onto a phase that was still high and clock the one-shot early.
     - Serious
     - The fine STOP one-shot's foot opens at stop_d, which follows the samplers' clock by the delay cell, so the
       selection has settled before any steered edge can fire it.
     - ``make review-r2`` with STOP swept over one lap.
   * - C4
     - In a four-element Vernier ring the element three downstream is the element's own input, so a level reset
       blocked the next set.
     - Serious
     - Superseded by R12 and R13: every element is reset by the next one's phase, and the leads are held in lead
       flags.
     - As R12 and R13.
   * - C5
     - The fine START flip-flop read the gate after the accepted STOP had closed it, and closing the gate later
       let a second echo change k.
     - Serious
     - Acceptance is one evaluation on the undelayed STOP with the gate's open level as data. Its output clocks
       the samplers and, delayed by D, starts the fine stage.
     - The conversion benches and ``make review-r8``.
   * - C6
     - Ring elements had no clear, so phases left high at power-up or after a stop blocked the next START.
     - Serious
     - Every ring element has a clear, asserted by the reset and while its ring is stopped.
     - The conversion benches start from reset. A run of two ranges from phases forced high is not built yet.
