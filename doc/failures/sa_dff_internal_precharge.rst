Sampler: output node pulled down by its internal node
=====================================================

The no-fight output stage was first tried behind a strong-arm stage whose internal nodes (left, right) were
charged only through the cross-coupled NMOS. With 17 MOSFETs it gave a clock to q of 112 ps for a rising d
and 172 ps for a falling d at tt with a 30 ps separation. The internal node that had discharged in the
previous cycle stayed near vdd - Vt, and at the next rising clock its output node shared charge with it
and dropped to about 0.76 V. That half-opened the cross-coupled PMOS on the winning side, so sb took 60 ps
to fall to 0.6 V although the input pair had settled.

Both internal nodes now have their own precharge PMOS (XL1, XL2, 0.8 um), which gives 87 ps and 148 ps. A
single equalising PMOS between left and right (18 MOSFETs) was as fast at tt, but at ss_hot the output
nodes were at 0.72 V when the clock rose and the sampler read a falling d wrongly.
