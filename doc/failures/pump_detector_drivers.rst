Pump: DOWN charge 50% high behind the new detector
==================================================

Behind the 23-MOSFET detector the pump delivered 9.1 fC of DOWN charge against 6.1 fC of UP charge a cycle at
tt (+50%), with vg held at vref. With both switches held on, the currents differed by only 2.4 uA of about
50 uA, so nearly all of the error came from the on-time of the PMOS output switch, which conducts while dnb is
below about 0.4 V. The dnb inverter was first sized for a slow rise and so kept the switch on well past the
end of dn.

The dnb inverter now has a strong PMOS and a weak NMOS, which raises its threshold, so dnb falls later and
rises earlier. The figures below are from the pump bench at tt (vg held by the integrator, ten cycles after
30 ns).

.. list-table::
   :header-rows: 1

   * - dnb inverter P / N (um)
     - UP charge (fC)
     - DOWN charge (fC)
     - mismatch (%)
   * - 2.4 / 0.40
     - 5.01
     - 5.56
     - +11.1
   * - 2.5 / 0.37
     - 4.66
     - 4.65
     - -0.17
   * - 2.7 / 0.34
     - 4.60
     - 3.69
     - -19.8

The detector uses the 2.5 / 0.37 row. The balance moves by about 20% for a 0.2 um step, so it holds at tt
only. The 2.4 / 0.40 run was made with the earlier integrator sizes, which left vg 9 mV above vref.
