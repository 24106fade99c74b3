Replica line: pulses lost in two mismatch samples
=================================================

In the fine-stage DNL runs at tt (ten fixed-seed mismatch samples of the schematic), the replica line of samples
4 and 7 lost its pulses at both OTA limits, 0.30 V and 0.90 V, so the lock search found no point and the sample
gave no DNL. The nominal line runs ten laps with no lost pulse over the same range. The cause is not traced yet.
The likely suspects are the 110 ps injection pulse of start_pulse, which is longer than the element's own delay at
0.90 V and still holds y when the next element's reset arrives, and the 32 ps reset delay at the fast end, both
of which leave little room for a mismatch of a few percent. This stays open with the corners and mismatch.
