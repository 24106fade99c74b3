Code arithmetic: lap of R = PH3 read one lap high
=================================================

Counter Y counts PH2, and PH2 of lap m comes 100 ps before PH3 of lap m, so when R is PH3 the captured Y
value already includes lap m. The code arithmetic read the lap as Y for R = PH3 (and Y less one for PH2), so
every hit whose reference edge was PH3 named a ring edge one lap late. This was the coarse-code error of the
second hit of ``conv_1p7`` in the previous landing (code 1744 naming edge 219 against the measured 215), which
had been put down to the lap capture window.

The control's Icarus test (``tests/tdc_ctl_tb.sv``), with lap counters that count each edge about 100 ps after
it and strobe 1 about 250 ps after R, gave codes 32 LSB high at 1.7, 21.7 and 12.9 ns, all with R = PH3. Y less
one is now read for R = PH2 and R = PH3 alike. The test passes, and the CI run of this landing gave no
coarse-code error for either hit of ``conv_1p7`` (the second names edge 215).
