Fine select: residue measured from the gate's output
====================================================

With the four phase samplers clocked through a driver and the fine START taken from the gate's output, the
samplers decided 112 ps after the instant that the fine stage measured from. The residue then reached about
320 ps, beyond the 250 ps at which the previous pulse of the steered phase can still be high when the foot
opens. The fine START path now starts at the samplers' clock node itself, so the residue is measured from the
sampling instant and stays inside 100 to 200 ps plus the samplers' offset.
