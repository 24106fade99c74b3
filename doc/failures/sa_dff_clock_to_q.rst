Sampler: clock to q over budget with a no-fight output (open)
=============================================================

The sampler now has 19 MOSFETs: the strong-arm stage with precharge on all four nodes (11), the
complement inverter on d (2) and an output stage in which each output is set by a PMOS from sb or rb and
cleared through a two-NMOS stack that the same node opens (6). Nothing in it is ratioed, and it reads
every case of the sampler bench correctly at tt. The bench loads q and qb with a 3 um NMOS gate, a
flip-flop input and 5 fF of wire.

======== ============ ========================= ========================= =================
corner   separation   clock to q, rising d      clock to q, falling d     sampling instant
======== ============ ========================= ========================= =================
tt       1 to 30 ps   88 to 87 ps               185 to 168 ps             17 ps (both)
ss_hot   1 to 30 ps   149 ps                    over 280 ps (1 to 10 ps), 17 ps rising,
                                                268 ps (30 ps)            -13 ps falling
ff_cold  1 to 30 ps   61 to 60 ps               128 to 116 ps             15 ps rising,
                                                                          17 ps falling
======== ============ ========================= ========================= =================

A rising q follows sb through one PMOS. A falling q waits for qb to rise and then for the stack, whose
upper device is gated by the losing node of the strong-arm stage, which has drooped and is still
recovering. Wider output devices and wider cross-coupled PMOS did not shorten the falling path at tt.
Meeting 120 ps at ss_hot needs a falling output one gate after rb, which takes the complement of rb and
sb (four more MOSFETs), and the budget of 16 is already exceeded by 3 with the stage as it stands.
