Conversion control: whole-circuit runs that never ended
=======================================================

Every whole-circuit run with the co-simulated control stopped advancing 0.5 ns into the run, when the first
output of the logic changed after reset (a run without the logic passed that point at the usual 41 ms a time
point). A profile of the stuck ngspice process showed all of its time inside the step function of ngspice's
Icarus shim. The co-simulation wrapper had one 35-bit output port, and the shim keeps a port's bits in a
32-bit word and walks the changed bits with a mask built from the port's width, which never clears the bits
past 32, so the walk never ends. This is why the whole 16.5 ns conversion had not finished after 121 CPU
minutes and was read at the time as a slow simulation.

Fix: the wrapper's outputs are two ports of 17 and 18 bits, in the same order as before. The conversion
deck of conv_4p05, cut to 1.5 ns and run by hand at tt (schematic), then took 127 s (3120 time points, 3.0
Newton iterations a point).
