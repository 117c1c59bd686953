Crossings
=========

The short benches run once outside CI at the crossings of the specification's
ranges, beside the three sign-off corners, with the core extracted. The trim bench
runs at the typical corner only and is not run here, and supply current is judged
at the typical corner alone. Where a bench runs at two temperatures both figures are
shown. Figures from ``make crossings on the tree of commit 1251179``.

.. list-table::
   :header-rows: 1

   * - corner
     - process, supply, temperature, passives
     - THD (dBc)
     - gain (V/V)
     - DC gain (dB)
     - f_u (MHz)
     - margin (deg)
     - gain-4 margin (deg)
     - noise (nV/rtHz)
     - start-up (us)
     - unity start-up (us)
   * - tt
     - tt, 3.3 V, 27 C, typ
     - -102.47
     - 3.9969
     - 115.2
     - 15.02
     - 75.5
     - 64.2
     - 14.51
     - 10.01, 10.01
     - 6.74, 6.62
   * - ss_cold
     - ss, 3.0 V, -20 C, wcs
     - -101.22
     - 3.9978
     - 117.2
     - 12.42
     - 78.3
     - 63.6
     - 14.87
     - 10.02, 10.02
     - 7.59, 7.26
   * - ff_hot
     - ff, 3.6 V, 85 C, bcs
     - -101.33
     - 3.9952
     - 103.8
     - 18.32
     - 72.0
     - 65.2
     - 14.08
     - 10.01, 10.01
     - 6.03, 6.49
   * - ss_hot_low
     - ss, 3.0 V, 85 C, wcs
     - -101.13
     - 3.9972
     - 115.2
     - 12.07
     - 78.1
     - 67.7
     - 16.73
     - 10.02, 10.02
     - 7.59, 7.26
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - -102.69
     - 3.9953
     - 106.4
     - 17.93
     - 71.9
     - 65.5
     - 14.13
     - 10.00, 10.00
     - 7.23, 6.79
   * - ff_cold_high
     - ff, 3.6 V, -20 C, bcs
     - -104.03
     - 3.9963
     - 110.2
     - 19.02
     - 71.9
     - 61.1
     - 12.31
     - 10.01, 10.01
     - 6.03, 6.49
   * - tt_passives_wcs
     - tt, 3.3 V, 27 C, wcs
     - -100.52
     - 3.9975
     - 114.6
     - 12.44
     - 78.5
     - 65.0
     - 15.62
     - 10.02, 10.02
     - 6.75, 6.86
   * - ss_passives_bcs
     - ss, 3.0 V, -20 C, bcs
     - -105.28
     - 3.9963
     - 117.8
     - 18.38
     - 71.5
     - 62.3
     - 12.62
     - 10.00, 10.00
     - 7.57, 7.16
   * - ff_passives_wcs
     - ff, 3.6 V, 85 C, wcs
     - -99.50
     - 3.9971
     - 105.7
     - 12.40
     - 78.5
     - 66.7
     - 16.37
     - 10.02, 10.03
     - 6.06, 6.68
