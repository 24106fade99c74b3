coarse_element, attempt 6: reset delay too slow to re-arm
=========================================================

The element of this attempt is the handshake stage of the current plan: m is a NAND3 of a, sel and yk,
the output PMOS sets a latch on y, and y is reset by the next element's phase. The first cut put two
inverters between rst and the reset NMOS to give the reset its fixed delay, and a variant kept them as
the lower device of a two-NMOS stack whose upper device took rst directly.

========================= ================== ==================== =====================
variant                   rst to y low (ps)  reset release (ps)   replica line, tt
========================= ================== ==================== =====================
two inverters, small      80 to 110          about 90             pulses lost at 0.4 V
two inverters, wider      80                 88                   pulses lost at 0.4 V
stack with direct rst     114                under 20             pulses lost at 0.6 V
direct rst, 2 um NMOS     42                 under 20             steady from 0.5 V up
========================= ================== ==================== =====================

An element is free again only once the next phase has fallen and its reset has let go, which is two
element delays plus both reset edges after its own set. Every inverter on a ring-node edge costs about
30 ps here, so the two-inverter delay left no room before the next set at 400 ps.

The reset NMOS is now driven by rst directly and sized so that t_r is about 42 ps at tt. The 30 ps
minimum at ff_cold has not been measured yet.
