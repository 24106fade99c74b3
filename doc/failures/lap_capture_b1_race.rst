Lap capture: b1 settled inside the capture flip-flops' setup
===========================================================

A conversion whose reference edge R is the count that takes the read counter's b1 from 1 to 0 named a lap three
laps late. Before this change ``conv_1p27`` at tt (R is PH2, Y's fourth count) gave code 200 against
T / 12.5 ps = 101.6 and ``conv_1p47`` (R is PH4, X's fourth count) 216 against 117.6, each naming ring edge
12 after the one that the fine stage measured from, with no error flag. One interval in eight does this.

In the new ``lap_capture`` bench with the tree's circuit, Y's b1 fell 259 ps after its counted phase and strobe 1
rose 3 ps before it, so the capture flip-flop kept the old state 10 while the logic's upper count, clocked by
b1's fall, had already counted. Three things made b1 late and the capture slow:

- b1 drove the upper count's seven clock pins (20 fF) as well as its capture flip-flop.
- The counters took their clock from the delay cell that also drives fine_select's stacks. That node carries
  about 33 fF and reaches only about 0.95 V for about 120 ps at tt, in which a TSPC stage barely finishes its
  evaluation. Started from a preset count, the first count of the ``lap_capture`` bench's flip-flop deck on such
  a node did not complete.
- The capture flip-flops sat on strobe 1, which also carries the logic's 39 fF of pins, so their clock edge was
  slow. In runs made while designing, a falling d had to arrive about 80 ps before that clock, because x rises
  only once d is below the NMOS threshold, and a rising d was still taken up to about 45 ps after it.

Mend: b1 reaches the logic through a tap buffer, each counter has a delay cell of its own (dummies keep p2, p4
and the ring taps loaded as fine_select's timing was set), the flip-flop's output stage is skewed (0.6 um PMOS,
2 um NMOS, 2 um on d's PMOS) so that a falling q comes early and a rising q late, and the four capture
flip-flops have their own clock buffer after strobe 1.

The first mend used a logic_buf as that buffer. It gave setup and hold margins of 168.6 and 56.0 ps at tt and
102.2 and 143.2 ps at ff_cold. Its wide output stage put the clock late, so it was replaced by io_buf's design.
A buffer between p2 and the counters was also tried and dropped, because no buffer regenerates that pulse.
io_buf reached 0.91 V and logic_buf 0.27 V from it.

At ss_hot the bench's PH2 pulse, 133 ps wide at half the supply after its tap driver, leaves the counter's delay
cell at 0.60 V, so Y does not count and the bench has no flip point to measure. In runs made while designing, the
fine stage's delay cell on p2 lost the same pulses there. The element's reach also keeps every conversion row
from locking at ss_hot, so that corner stays open.
