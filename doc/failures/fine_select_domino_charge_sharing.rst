Fine select: charge sharing on the one-shot node
================================================

The one-shots were first drawn with the steered phase on the top device of each stack and the decode devices
below. Every phase that was high while stop_d opened the foot, or that rose afterwards, joined the one-shot node
to the inner nodes of its stack, selected or not, and the node fell by a third before the reference edge came.
In the select sweep at tt the fine STOP fired 51 ps before the delayed phase had crossed mid-rail, and the fine
START and fine STOP paths differed by 96 ps. The decode devices are now on top and the timed phase at the
bottom, so only the selected stack's inner nodes meet the node, and they are precharged with it.
