Crossings
=========

The short benches were run once outside CI at the crossings of the specification's
ranges, beside the three sign-off corners, with ``make crossings`` (benches/crossings.py)
on the netlists of commit da156d2, which later commits leave unchanged. Every binding row that these benches judge is
met at every crossing. The trim bench runs at the typical corner only and was not run
here. Supply current is judged at the typical corner alone, so the crossings give it no
figure.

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
   * - ss_hot_low
     - ss, 3.0 V, 85 C, wcs
     - −97.85
     - 3.9971
     - 109.6
     - 10.78
     - 78.9
     - 71.3
     - 20.52
     - 10.01, 10.03
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - −99.60
     - 3.9952
     - 101.2
     - 16.03
     - 73.1
     - 69.2
     - 17.99
     - 10.01, 10.01
   * - ff_cold_high
     - ff, 3.6 V, −20 C, bcs
     - −101.51
     - 3.9963
     - 110.4
     - 16.99
     - 73.4
     - 65.2
     - 14.78
     - 10.01, 10.01
   * - tt_passives_wcs
     - tt, 3.3 V, 27 C, wcs
     - −97.66
     - 3.9975
     - 111.7
     - 11.10
     - 79.5
     - 68.9
     - 18.49
     - 10.03, 10.03
   * - ss_passives_bcs
     - ss, 3.0 V, −20 C, bcs
     - −102.32
     - 3.9963
     - 113.6
     - 16.42
     - 73.0
     - 66.4
     - 15.33
     - 10.01, 10.01
   * - ff_passives_wcs
     - ff, 3.6 V, 85 C, wcs
     - −96.50
     - 3.9971
     - 103.1
     - 11.07
     - 79.4
     - 70.3
     - 19.83
     - 10.03, 10.03

Start-up is given at −20 and 85 C for each corner. The unity-gain frequency has its least
margin at ss_hot_low, 10.78 MHz against 10 MHz. The program holds f_u at 12 MHz at
ss_cold, but at 85 C the pair's gm falls with mobility while the high-R, high-C passives
keep Cc large, so the hot slow corner at low supply is the one to watch when the design
is resized.
