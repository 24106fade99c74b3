# teal-vernier

teal-vernier is a time-to-digital converter for a direct time-of-flight lidar receiver on IHP SG13G2, built
from the 1.2 V sg13_lv devices. A START edge and up to two STOP edges give one 13-bit code each, with a
12.5 ps LSB over a 102.4 ns range. It uses the two-step looped Vernier technique: a coarse ring of four 100 ps
elements with an 8-bit lap count gives the coarse code, and a Vernier ring pair, tuned from the same
delay-locked control voltage as the coarse ring, resolves the 100 to 200 ps residue into 12.5 ps steps.

This is the second transistor-level cut with the first fixes of the third plan. Every block exists as
transistors and the conversion control exists as SystemVerilog. The whole circuit converts both hits at tt;
the corners, the DLL's pull-in and the fine count's linearity are not met yet (see Status).

## Block diagram

```
 start ─ io_buf ─ ring_ctrl (START latch) ─ sel ─┬─ start_pulse ─ coarse ring (4 x coarse_element, tap_buffer) ─ PH1..PH4
                                                 └─ STOP gate open                                                  │
 stop ── io_buf ─ stop_gate ─ logic_buf ─ sample ─┬─ phase samplers (sa_dff) ─ k, kb ◄─────────────────────────────┤
                                                  └─ delay_cell ─ stop_d                     PH1..PH4 ─ delay_cell x4 ─ p1..p4
                                                                   │                                                 │
                                        fine_select: fine START one-shot ◄─ stop_d      fine STOP one-shot ◄─ p(k+2) ┘
                                                                   │                          │
                          Vernier pair: start_pulse ─ slow ring (112.5 ps)   start_pulse ─ fast ring (100 ps)
                                        lead_flag, lead_gate and sa_dff per stage ─ fine_counter ─ laps, pattern, halt
 lap counters X (PH4) and Y (PH2), each behind a delay cell of its own, two-bit Johnson counts, low bits
 captured one clock buffer after strobe 1 (buffered fine STOP), b1 to the logic through a tap buffer
 ref ─── io_buf ─┬─ replica line (start_pulse, 6 elements) ─ pfd ─ charge_pump ─ ota_fc (integrator) ─ vctrl ─ replica line
                 │                         vctrl ─ low-pass (about 5 kOhm, 2 pF) ─ vctrl_r ─ coarse ring and Vernier pair
                 └─ divide by 4 ─ control clock (625 MHz)
 conversion control (rtl/, co-simulated through d_cosim): c counters, code arithmetic, STOP gate clear,
 fine clear, two hit registers, end of range
```

The ring element is a handshake stage. Its mux node m is a NAND of the input, the loop enable and the inverse of
its own output, the latch on y is reset by the next element's phase, and a PMOS-triode switch connects a tuning
capacitor to m. The capacitor is precharged from vdd while the element's input is low, so every pass starts alike.
Every ring and the replica line are started by a short pulse from start_pulse on the element's injection input.
Every node of both Vernier rings drives two tap buffers: the fast ring's second taps feed the counter and the
slow ring's are dummies, so that no stage carries more than another.

The residue is measured from the sampling instant of the phase samplers. Both one-shots are footed dynamic
nodes of the same shape: the fine START node fires on the delayed STOP, and the fine STOP node fires on the
delayed phase that the sampled code k steers into it, once stop_d has opened its foot.

## Results

Every figure below comes from the schematic (no layout is drawn), at tt unless the row says otherwise, from runs
made while designing (`signoff sim ... --corner C`) unless the row names the CI run of this landing. None of them
is signed off.

| quantity | figure | run | bound |
|---|---|---|---|
| replica line, P0 to P4, tenth lap, at vctrl 0.30, 0.45, 0.58, 0.75, 0.90 V | 566.8, 476.0, 400.7, 330.4, 311.2 ps, no lost pulse | `replica_laps` | 400 ps mid-range |
| locked vctrl of the replica line | 0.581 V | lock search of `vernier_lsb` | mid-range of about 0.2 to 0.95 V |
| first pass against tenth lap of the coarse ring at 0.30, 0.58, 0.90 V | 1.0010, 1.0017, 0.9992 (ff_cold at 0.30 V: 1.0006) | `ring_start` | within 1% |
| reset delay t_r at ff_cold, 0.30 V | 32 ps | a waveform run of the coarse ring made while sizing, not kept as a bench | at least 30 ps |
| fine LSB with the replica's lock | 12.66 ps, slow over fast 1.1222, fast over replica 1.0362: the Vernier nodes carry two tap buffers and the line's one (before the second taps: 12.56 ps, 1.1241, 1.0120) | `vernier_lsb` | 12.0 to 13.0 ps, 1.125 within 0.4%, 0.3% |
| fine LSB of the Vernier core alone | 12.20 ps at tt (fast lap 399.98 ps at 0.615 V, slow over fast 1.122); no 400 ps fast lap inside the OTA's range at ss_hot and ff_cold | `vernier_core_lsb` | 12.0 to 13.0 ps |
| replica line reach at the OTA's limits | ss_hot: the shaping element skips reference edges at 0.78 V; ff_cold: 387.7 ps at 0.30 V | `replica_laps`, `replica_line` | at most 340 ps, at least 440 ps |
| OTA phase margin in the loop, -20 and 85 C, with the rings' low-pass as its load | 84.4 and 122.3 deg (tt), 94.9 and 131.7 (ss_hot), 83.2 and 127.4 (ff_cold); where the line cannot lock (ss_hot, ff_cold at -20 C) the loop is taken at a fixed vctrl | `ota_loop` (CI run of this landing) | at least 60 deg |
| OTA output range, -20 and 85 C | 0.19 to 0.95 and 0.25 to 0.93 V (tt), 0.17 to 0.88 and 0.23 to 0.84 V (ss_hot), 0.21 to 1.03 and 0.27 to 1.02 V (ff_cold) | `ota_loop` (CI run of this landing) | 0.30 V to vdd - 0.30 V |
| bias start-up at -20 and 85 C | 5.25 and 6.72 ns (tt), 7.29 and 9.17 ns (ss_hot), 4.10 and 5.30 ns (ff_cold) | `bias_start` (CI run of this landing) | 100 ns |
| detector reset width | 118 ps (tt), 183 ps (ss_hot) | `pump` | at most 55 ps at ss |
| pump UP against DOWN charge at equal inputs | -11.6% at tt after the DOWN on-time trim (-1.47% before); the bench holds the virtual ground at 0.589 V, not at vref, so it does not show the closed loop's balance | `pump` | within 0.5% |
| closed DLL | tt from the shortest delay: overshoots to 492 ps at 64 ns, 414 to 423 ps at the end of the 101 ns run, one P0 pulse per period (without the rings' low-pass: locked in 45.5 ns, 0.11 ps); tt from its own lock point, free: 400.1 to 400.5 ps from 12 to 30 ns | `dll_lock`; a free run of the loop (scratch deck) | lock within 300 ns, within 2 ps |
| sampler clock to q, 30 ps separation, rising and falling d | 88.5 and 170.9 ps (tt), 151.5 and 258.1 ps (ss_hot), 61.1 and 116.0 ps (ff_cold); at ss_hot a falling d 1 ps before the clock is not resolved by the end of the run | `sampler` | 60 ps at ss_hot |
| one Vernier stage's decision point (lead at which it reads a lead) | 4 to 6 ps (tt), -4 to -2 ps (ff_cold), none up to 40 ps (ss_hot) | `lead_stage` | 0 to 6 ps |
| TSPC flip-flop at 2.5 GHz, clock to q rising and falling, output stage skewed so that a rising q comes late and a falling q early | 148 and 152 ps (tt), 242 and 234 ps (ss_hot), 96 and 103 ps (ff_cold) | `tspc` | works at 2.5 GHz |
| lap capture: the read counter's last change before the capture clock and its next change after it, beyond the capture flip-flop's flip points, with R on the count that drops b1 (PH2, PH4) and on the phase after it | tt: 150.8 ps before, 60.5 ps after, flip points 57.9 ps (falling d) and -45.0 ps (rising d), counted phase to capture clock 368 to 434 ps; ff_cold: 97.8 and 142.9 ps, flip points 36.1 and -28.5 ps, 239 to 322 ps; every captured word right at both; ss_hot: the bench's PH2 pulse, 133 ps wide at half the supply after its tap driver, leaves the counter's delay cell at 0.60 V, so Y does not count | `lap_capture` (CI run of this landing) | at least 0 ps, no wrong word |
| conversions whose R drops the read counter's b1 | 1.27 ns (R is PH2, Y's fourth count): code 104 against 101.6, 2.4 LSB; 1.47 ns (R is PH4, X's fourth count): 119 against 117.6, 1.4 LSB; no coarse-code error. Before the lap capture's mend: 200 and 216, each naming a ring edge three laps late | `conv_1p27`, `conv_1p47` (CI run of this landing) | 2.61 and 2.71 LSB, no coarse-code error |
| fine count n over residues 60 to 240 ps in 5 ps steps, bench sources in place of the rings | about 3 codes high, one jump of 4 (105 to 110 ps) | `lead_sweep` | within 1 of r / 12.5 ps, no jump of 4 |
| fine count n over residues 60 to 240 ps in 5 ps steps, the real Vernier rings from bench one-shots | 3 of 37 residues more than 1 LSB off, the worst 1.4 LSB, whole-LSB offset 0, no jump of 4, with the counter on its own tap buffers (run with the line then read from P1 to P5, lock 0.620 V); before that change 13 of 37, the worst 2.4 LSB, the count stepping a lap 15 to 20 ps early at each stage-4 boundary | `review_r3` (`make review-r3`) | within 1 of r / 12.5 ps, no jump of 4 |
| input paths: STOP to the fine START, less START to R and R to the fine STOP | +5.4 ps (0.3 ns interval) and +12.2 ps (1.7 ns), +0.70 LSB on their mean, with the edge-accepting STOP gate (run with the line then read from P1 to P5); before it -15.1 and -8.3 ps, -0.93 LSB | `review_r5` (`make review-r5`) | one fixed value within 5 ps at every corner |
| fine STOP edges per STOP and delayed reference phase to strobe 1, STOP swept over a lap in 20 ps steps (run before the capture flip-flops left strobe 1) | tt: 1 at each of 21 points, 200 to 225 ps, reference tap to fine STOP 237 to 263 ps depending on the steered branch; ff_cold: 1 at each of the 13 points run, 134 to 143 ps; ss_hot: no point decides | `make review-r2 STEP=20` | exactly 1 |
| STOP gate with STOP held high across its reopening after a hit | no false acceptance at tt, ss_hot, ff_cold and the four crossed corners; STOP to stop_s 81.6 to 83.3 ps (tt), 128.6 to 132.6 ps (ss_hot), 55.6 to 56.4 ps (ff_cold) | `stop_gate` | no acceptance without an edge |
| coarse ring lap against the line between the detector's inputs (P0 to P4) at 0.45, 0.58, 0.75 V | 0.9746, 1.0122, 1.0506 | `ring_line` | within 0.3% |
| whole conversion at tt: conv_0p3, conv_4p05, conv_12p9 | codes 34, 324, 1022 against T / 12.5 ps = 24, 324, 1032: 10, 0, 10 LSB; conv_0p3 has one coarse-code error (the sample clock crossed 3 ps after PH3's edge, fine select steered PH4 and the logic later read PH3 high); the coarse ring runs 1.2% slower than the replica line (the previous landing gave 34, 322, 1022) | `conv_0p3`, `conv_4p05`, `conv_12p9` (CI run of this landing) | 2.144, 3.944, 8.19 LSB |
| two hits, conv_1p7 at tt, second STOP 20 ns after the first | first hit 142 against 136 (6 LSB), second hit 1712 against 1736 (24 LSB), no coarse-code error; the previous landing gave 142 and 1714 | `conv_1p7` (CI run of this landing) | 2.816 and 12.416 LSB, no coarse-code error |
| mean supply power, START to the last valid code of a 12.9 ns conversion, DLL running | 6.94 mW at tt (6.57 mW in the previous landing, before the counters' own delay cells, their dummies and the capture clock buffer) | `conv_12p9` (CI run of this landing) | 12 mW |

## Status

The tree holds the second cut's element, loop and fine stage, with the Vernier rings' nodes carrying two tap
buffers and the counter fed from its own taps, an edge-accepting STOP gate, the logic's pin loads, and a control
that returns to idle after the last hit of a range. The counter on its own taps brought the residue sweep at tt
from 13 to 3 residues of 37 more than 1 LSB off, and the control's Icarus test found and mended a lap error
for a reference edge on PH3, the coarse-code error that the second hit of `conv_1p7` showed.

The replica line was also read from P1 to P5, with two tap buffers on every node of the line and the coarse
ring. The open line then matched the ring's lap within 0.25 to 0.53%, but the detector's DOWN on-time is
trimmed for a line read from P0, so the closed loop held the rings 6 mV fast and every conversion read 7 to
14 LSB high. The line is read from P0 again, and the coarse ring runs 1.2% slower than it at the lock
(`doc/failures/replica_line_p1_p5_trimmed_loop.rst`).

The lap capture was mended after conversions whose reference edge is the count that takes the read counter's
b1 from 1 to 0 named a lap three laps late (`doc/failures/lap_capture_b1_race.rst`). Each counter now takes its
phase through a delay cell of its own, b1 reaches the logic through a tap buffer, the TSPC flip-flop's output
stage is skewed so that a falling q comes early and a rising q late, and the capture flip-flops have a clock
buffer of their own after strobe 1. `lap_capture` shows the margins at tt and ff_cold. At ss_hot the counters
do not count, because the delay cells lose the phase pulses there.

The third plan's blocks were each attempted and missed their benches, so none of them is in the tree yet.
Each attempt is kept in the repository's history and recorded in `doc/failures/`:

| block | commit | where it stands (schematic) |
|---|---|---|
| element with a two-high stack and a two-bit band on t, two attempts | 63ef248, 3572a49 | 101.3 ps at ss_hot in band 0 at 0.75 V against 90 ps; 114.0 ps at ff_cold in band 3 at 0.32 V (met); every ring starts, but the first pass is 1.0 to 2.4% slow, the ring runs up to 7.6% off the line and the Vernier LSB is 16.0 ps at tt (slow over fast 1.172) |
| loop with a stiff tuning node, a detector drawn alike on both sides and no trim | bc635b6 | settled 41.4 ps short of the period at tt; detector monotonic over +-240 ps at tt and +-140 ps at ss_hot; bias start-up device off (node 8.7 to 17.7 mV); OTA margin 75.8 to 81.7 degrees |
| symmetric lead arbiter per Vernier stage | 98d8fe5 | decision point -2.42 ps at tt, -0.05 ps at ff_cold, none within 10 ps at ss_hot; inside the Vernier core at tt the fine count was within 0.8 LSB of r / 12.5 ps at 65 residues; the counter frozen by the first fast grant is not built |

The reach at ss_hot and ff_cold is therefore still not met, and every conversion row fails there because no
lock search finds 400 ps. `signoff/pending` lists every row and part that is not met or not built, with its
figure or reason, and CI prints it.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | bias, DLL, OTA and control clock on |
| rst_n | in | asynchronous reset of the logic and the latches |
| ref_clk | in | 2.5 GHz DLL reference |
| start | in | rising edge starts a range |
| stop | in | rising edge is a hit |
| code0[12:0], code1[12:0] | out | first and second hit, 12.5 ps LSB |
| valid0, valid1 | out | the hit's code is ready |
| error0, error1 | out | the hit's phase pattern was 0000 after the first lap, 1111, or not decodable, or its fine count did not finish |
| busy | out | a range is running |
| locked | out | the band search has ended and the loop has run for its settling time; START is ignored before it |

The control's band search (most significant bit first, from the sign of the replica line against the
reference period with vctrl held at vmid) and its hold, preset and band outputs are written and tested in
Icarus, but the analog side is not: the element has no band inputs yet and nothing drives the line's sign
into the logic. The whole-circuit benches therefore start the control with its search taken as done.

Bad inputs have these defined results, and none of them changes a stored code:

| input | result |
|---|---|
| STOP before START, or after the range | the STOP gate is shut (the START latch is not set), so the STOP changes nothing. A STOP that is still high when START opens the gate is accepted as a hit at START. |
| a second START while a range runs | the START latch is already set, so the START changes nothing |
| a STOP in the dead time, or a third STOP | the accepted STOP is still held in the gate until the logic has stored the hit, so the STOP gives no new edge |
| a STOP held high across the gate's reopening after a hit | not a hit: the gate re-arms only once it has seen STOP low after its clear |
| the last hit of a range (the second hit, a hit at the range end, a hit dropped past 8191) | the control stops the ring, clears the gate and returns to idle, so the next START converts |
| a START still high when the latch is re-armed | ignored: the latch sets only on a rising edge that follows its re-arming |
| a hit whose full code is past 8191 | dropped, and the range ends |
| rst_n low during a range | the latches, the gate and the logic clear, and the stored codes are cleared |

The results stay until the next START.

## Building and testing

You need the tools of this machine: xschem, ngspice with d_cosim, Icarus Verilog, Python 3 with numpy, scipy
and matplotlib, and the sign-off command `signoff`, which the project needs for its sign-off. Only a run whose
last line is SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | netlists every cell from its xschem schematic into `build/cells/`, builds the Vernier core's netlist and the control logic for d_cosim |
| `make test` | the test command: build, unit tests of the measurement code and the control's Icarus test, `signoff run` on every configuration in `signoff/` |
| `make convert` | runs `conv_4p05` at tt (about 35 minutes), echoes the bench's progress, prints the code against the interval and plots `doc/conversion_4p05.png` |
| `make review` | the review targets at tt (`review-r2`, `review-r3`, `review-r5`, `review-r6`, `review-r8`), results in `doc/review/` |
| `signoff sim signoff/tdc.toml BENCH --corner tt` | one bench at one corner while you design |

`.ci/run` installs the Python packages, checks the tools, runs `make test` and prints `signoff/pending`.

## Run times

Measured on this machine, one thread per ngspice run, at tt.

| run | time |
|---|---|
| `replica_line` | about 35 s |
| `replica_laps` | about 95 s |
| `stop_gate` | about 1 min |
| `ring_line`, three control voltages | about 2.5 min |
| the control's Icarus test in `make test` | under 1 s |
| `ring_start` | about 80 s |
| `vernier_rings` | about 93 s |
| `vernier_lsb`, `vernier_core_lsb` (lock search of five runs and the rings) | about 4.5 min |
| `sampler` | about 2 min |
| `counter`, one residue | 60 to 85 s |
| `lead_sweep`, 37 residues two at a time | about 18 min |
| `pump` | 5 to 6 min |
| `ota_loop` | 2.5 to 5 min per temperature |
| `bias_start` | 7.4 min for both temperatures |
| `vernier_dnl`, one mismatch sample with its lock search | about 5 min |
| `dll_lock` at tt | the closed loop's 101 ns took 1107 s with one other run beside it, 1708 s with two (it had crawled before: see `doc/failures/dll_lock_stop_conditions.rst`) |
| the DLL's start for a whole-circuit run: `loop_point`, `loop_running` (held, 4 ns), `loop_settled` (free, 24 ns) | about 6 s, 50 to 70 s and 340 to 370 s |
| `review_r3`, 37 residues two at a time with its lock search | about 28 min |
| `review_r5`, two runs | 79 and 116 s |
| `review_r8`, the conversion run alone | 1927 s |
| whole circuit with the logic, first 1.5 ns, by hand | 127 s: 3120 time points, 3.0 Newton iterations a point, 41 ms a point, nearly all of it device load (1046 MOSFETs) |
| `conv_4p05` at tt, the conversion run alone | about 26 min to 16.5 ns with the logic (run by hand; before the co-simulation fix it never finished, see `doc/failures/cosim_wide_port.rst`) |
| the whole core's operating point, with the loop's nodes held | about 1 to 2 min (ngspice's transient operating point) |
| conversion runs at tt in the CI run of this landing (ngspice's conversion run alone, after the lock search and the DLL's start of about 6 minutes) | conv_0p3 1191 s, conv_4p05 1537 s, conv_12p9 2027 s, conv_1p7 2722 s |
| `dll_lock` closed loop in that run | 1418 s (tt), 1483 s (ff_cold) |
| `lap_capture`, 22 runs (the capture flip-flop's two flip-point searches and four captures) | 1339 s at tt and 1055 s at ff_cold in the CI run of this landing (the runs' own times); at ss_hot it stops after its first run |
| `conv_1p27`, `conv_1p47` at tt, the conversion run alone, in the CI run of this landing | 923 s and 1091 s |

The `.ci/run` on a clean clone of this landing (commit 668d6db, with an empty HOME and the lock beside the
clone, which its lock check passed) took 65 minutes of wall time on 8 cores (3642 s in the tdc configuration's
rows, 246 s in the Vernier core's) and ended with SIGNOFF OPEN for both configurations; its
longest run was `conv_1p7` at tt. The conversion benches' limits are 45 to 100 minutes (`signoff/tdc.toml`),
sized from the run times above.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells and symbols, drawn by hand |
| `netlist/` | hand-written SPICE above the cells (rings, DLL, capture, Vernier core, fine stage, core) |
| `rtl/` | conversion control in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks, the Python benches and their measurement code |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | design review table, review results, failure notes |
