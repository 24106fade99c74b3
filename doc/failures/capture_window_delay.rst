Lap capture: strobe 1 outside the counters' window
==================================================

With the counters clocked by the ring taps, strobe 1 came after the tap buffer, the delay cell, the one-shot and
the strobe buffer, 274 to 339 ps after the reference edge at tt, against a window that closes about 330 ps after
it. The delay cell cannot be shortened, because it must cover the samplers' decision. The counters X and Y now
count the phases after the delay cells, like the one-shot, so strobe 1 follows the counted edge by the one-shot
and its buffer alone (197 ps at tt in the select sweep), and the delay cell no longer counts against the window.
