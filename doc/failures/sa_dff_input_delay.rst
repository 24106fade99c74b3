Sampler: input buffered by two inverters
========================================

Buffering d by two inverters before the pair (d to db to dd, 1/0.5 um, then 2/1 um) put the data at the
pair about 40 ps after the pin. For a 30 ps separation the stage started on the old data and then had to
turn round, and clock to q reached 170 ps for a rising d and 260 ps for a falling d at tt. d now drives
one input directly and the other through a single inverter, which gives about 110 ps rising and 200 ps
falling with every separation from 1 to 30 ps, and 115 ps and 150 to 165 ps with the final output stage.
