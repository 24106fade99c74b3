Conversion at 0.3 ns: a sampler resolved after fine select had switched
=======================================================================

In the CI run of this landing ``conv_0p3`` at tt gave code 34 against 24 with one coarse-code error, where the
previous landing gave 24. The phase samplers' clock crossed half the supply 3.1 ps after PH3's rising edge. Fine
select steered PH4 (edge 4), so its sampler of PH3 read low when the mux switched, while the logic, reading the
samplers nanoseconds later, found PH3 high and named edge 5. The edge-accepting STOP gate is about 17 ps slower
than the gate it replaced, which moved this interval's sampling instant onto the edge.

The plan lets a sampler near its edge decide either way, but only if fine select and the logic see the same
decision, which needs the sampler to resolve before the mux is steered ("settled"). The sampler misses its
clock-to-q budget (87 and 168 ps at tt for a 30 ps separation, 60 ps budgeted at ss_hot), so this is not mended
yet: the row stays pending, and the sampler's speed is the open item.
