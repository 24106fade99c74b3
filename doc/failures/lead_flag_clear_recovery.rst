Lead flag: clear held past the next slow edge
=============================================

The first flag inverted rst through a long-channel inverter (0.5/0.5 um PMOS, 0.3/0.5 um NMOS) to delay the
clear. The inverter drives the 4 um clear PMOS, and after the fast pulse ended its output needed more than
250 ps to rise again, so the clear PMOS was still half on when the next slow edge arrived. With a 0.7 um set
NMOS the flag never set at all, and with 0.8 um it set about 90 ps late.

Only the falling edge of that inverter has to be slow, because it starts the clear. Its PMOS is now 2 um
with the shortest channel, so the clear ends within one inverter delay of the fast pulse, and the NMOS stays
weak and long to keep the clear about 140 ps after rst.
