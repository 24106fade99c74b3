Pump: steering dead time sets the lock offset
=============================================

Each current source is steered between out and the dump node x by a pair of switches. An NMOS switch
conducts only while its gate is above about 0.95 V and a PMOS switch only while its gate is below about
0.25 V, because their sources sit near vref. With balanced drivers both pairs broke before they made, and the
two sides lost different amounts of charge at each edge. At aligned detector inputs the pump delivered a net
-2.5 fC a cycle, which the loop would have cancelled with a phase offset of about 13 ps.

The output drivers of the detector are now skewed. The up and upb drivers have a strong PMOS and a weak NMOS,
so the NMOS pair makes before it breaks. The dn and dnb drivers have the opposite skew for the PMOS pair. The
skew was set at tt from the net charge per cycle on a bench with vg held at vref:

.. list-table::
   :header-rows: 1

   * - up and upb driver P / N (um)
     - dn and dnb driver P / N (um)
     - net charge a cycle (fC)
   * - 2 / 1
     - 2 / 1
     - -2.5
   * - 3 / 0.4
     - 0.8 / 1.5
     - -0.66
   * - 3.5 / 0.35
     - 0.6 / 1.8
     - -0.26
   * - 3.75 / 0.32
     - 0.55 / 1.9
     - -0.04
   * - 4 / 0.3
     - 0.5 / 2
     - +0.23

The detector uses the 3.75 / 0.32 and 0.55 / 1.9 row. The skew is a tt setting. It has not been checked at ss_hot or ff_cold.
