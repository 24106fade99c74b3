TSPC flip-flop: reset through the precharge source
==================================================

An 11-device cell took its reset from rn as the source of the precharge device of y, so that y
would fall while rn is low and the output stage would set qb. The PMOS cannot pull y below its own
threshold, and with the body at vdd y stayed at 0.55 to 0.7 V. Both devices of the output stage then
conducted, and in the 2.5 GHz testbench at tt qb sat at 0.55 V and q was still 1.18 V after 500 ps of
reset with the clock running.

The reset now opens the pull-down of qb with an NMOS on rn and sets qb with a PMOS on rn, which
works at either clock level without a fight.
