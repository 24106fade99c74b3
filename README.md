# teal-vernier

teal-vernier is a time-to-digital converter for a direct time-of-flight lidar receiver on IHP SG13G2, built
from the 1.2 V sg13_lv devices. A START edge and up to two STOP edges give one 13-bit code each, with a
12.5 ps LSB over a 102.4 ns range. It uses the two-step looped Vernier technique: a coarse ring of four 100 ps
elements with an 8-bit lap count gives the coarse code, and a Vernier ring pair, tuned from the same
delay-locked control voltage as the coarse ring, resolves the 100 to 200 ps residue into 12.5 ps steps.

This is the first transistor-level cut. Every block exists as transistors and the conversion control exists
as SystemVerilog, but the whole converter does not convert yet (see Status). Of the specification's rows only
the bias start-up is met.

## Block diagram

```
 start ─ io_buf ─ ring_ctrl ─┬─ coarse ring (4 x coarse_element, tap_buffer) ─ PH1..PH4 ─┬─ phase samplers (sa_dff) ─ k
                             └─ gate_open                                               ├─ lap counters X (PH4), Y (PH2)
 stop ── io_buf ─ stop_gate ─ stop_s ─ delay_cell ─┐                                     └─ delay_cell x4
                                                   ├─ fine_select ─ fine START / fine STOP (strobe 1)
                                        k ─────────┘        │
                                         Vernier pair (slow 112.5 ps, fast 100 ps) ─ lead samplers ─ fine_counter
 ref ─── io_buf ─┬─ replica line ─ pfd ─ charge_pump ─ ota_fc (integrator) ─ vctrl ─ every ring
                 └─ divide by 4 ─ control clock (625 MHz)
 conversion control (rtl/, co-simulated through d_cosim): c counters, code arithmetic, STOP gate reopen,
 fine clear, two hit registers, end of range
```

## Results

Every figure below comes from the schematic (no layout is drawn), at the typical corner unless the row says
otherwise. None of them is signed off.

| quantity | figure | run | bound |
|---|---|---|---|
| replica line P0 to P4 in steady state at 400 ps, vctrl = vdd | 318 ps | `benches/replica_line.sp` at tt, run by hand with the tt models | 400 ps reachable by tuning |
| the same, vctrl = 0.3 V and 0.15 V | 372 and 460 ps, still falling after five periods | the same run | |
| the same, vctrl = 0 | the line loses its pulses after three periods | the same run | |
| bias start-up at -20 C and 85 C | 5.6 and 7.2 ns (tt), 7.8 and 9.9 ns (ss_hot), 4.4 and 5.7 ns (ff_cold) | `signoff sim signoff/tdc.toml bias_start` | 100 ns |
| fine select, fine STOP edges per STOP at 21 offsets over a lap, 20 ps apart | 1 at each, R to strobe 1 in 667 to 673 ps | `make review-r2 STEP=20` at tt | exactly 1 |
| STOP gate and capture | 0 errors | `signoff sim signoff/tdc.toml capture --corner tt` | 0 |
| fine count n at residues 100, 150, 200 ps | 4, 11, 12 | `counter` at tt, run by hand | 8, 12, 16 within 1 |
| conversions, DLL lock, fine LSB, power | not measured | blocked by the blocks above | see `signoff/pending` |

Run times of the benches are in `build/signoff/tdc/` after a `signoff run`, one log a run.

## Status

The coarse element now repeats at the 400 ps lap, because its set is a window from the input edge and no
longer waits for its own reset. At tt the replica line reaches a steady 400 ps only near the long end of the
vctrl range (about 0.15 to 0.3 V), where the tuning is steep, and it loses its pulses below about 0.1 V.
The DLL's detector and pump do not lock the loop yet, the strong-arm lead sampler resolves too slowly for the
fine count, and the path from a ring phase to the capture clocks is about 670 ps against a window of about
300 ps. The notes in `doc/failures/` record each attempt with its figures and cause, and
`doc/review_results.rst` what the review targets gave. `signoff/pending` lists every row and part that is not
met or not built, with its figure or reason, and CI prints it.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | bias, DLL, OTA and control clock on |
| rst_n | in | asynchronous reset of the logic and the latches |
| ref_clk | in | 2.5 GHz DLL reference |
| start | in | rising edge starts a range; ignored while a range runs |
| stop | in | rising edge is a hit; ignored before START, in the dead time, after two hits and after the range |
| code0[12:0], code1[12:0] | out | first and second hit, 12.5 ps LSB |
| valid0, valid1 | out | the hit's code is ready |
| error0, error1 | out | the hit's phase pattern was 0000 after the first lap, 1111, or not decodable |
| busy | out | a range is running |

A STOP before START or outside the range finds the STOP gate closed and changes nothing. A second START while
a range runs finds the START latch set and changes nothing. A STOP in the dead time finds the acceptance
flip-flop set and changes nothing, so the stored codes are kept. A hit whose full code is past 8191 is dropped
and the range ends. The results stay until the next START.

## Building and testing

You need the tools of this machine: xschem, ngspice with d_cosim, Icarus Verilog, Python 3 with numpy, scipy
and matplotlib, and the sign-off command `signoff`, which the project needs for its sign-off. Only a run whose
last line is SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | netlists every cell from its xschem schematic into `build/cells/` and builds the control logic for d_cosim |
| `make schematics` | rewrites the generated schematics from their device tables in `cells/generate/` |
| `make test` | the test command: build, unit tests of the measurement code, `signoff run` on every configuration in `signoff/` |
| `make convert` | runs `conv_4p05` at tt, prints the code against the interval and plots `doc/conversion_4p05.png` |
| `make review` | the review targets at tt (`review-r2`, `review-r6`, `review-r8`), results in `doc/review/` |
| `signoff sim signoff/tdc.toml BENCH --corner tt` | one bench at one corner while you design |

`.ci/run` installs the Python packages, checks the tools, runs `make test` and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells and symbols, and their generators in `cells/generate/` |
| `netlist/` | hand-written SPICE above the cells (rings, DLL, capture, fine stage, core) |
| `rtl/` | conversion control in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks, the Python benches and their measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | design review table, failure notes |
