Delay cell: 200 ps pulses lost
==============================

A four-inverter delay_cell stretched to 430 ps with 0.56 um channels in its middle stages swallowed the
200 ps ring pulses. The slow stages never completed a swing before the pulse ended, so fine_stop never fired.

The cell is now eight inverters with 0.2 um channels in the six middle stages. It delays a rising edge by
342 ps at tt and keeps a 203 ps input pulse at 215 ps. Check the pulse width whenever you lengthen the cell.
