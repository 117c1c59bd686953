Extracted core against the schematic
====================================

Every row's figure with the core as drawn and extracted beside its figure on the
schematic. Schematic figures come from ``signoff sim signoff/rinola.toml thd openloop noise supply startup trim --schematic on the tree of commit 2d4a70c, and signoff sim signoff/rinola_core.toml core --schematic on commit 3dd6a7b``, extracted ones from
``signoff run of signoff/rinola.toml and of signoff/rinola_core.toml in .ci/run on a clean clone of commit 3dd6a7b``. Where a row runs at several temperatures, codes or samples the
figure of largest magnitude is shown.

.. list-table::
   :header-rows: 1

   * - row
     - where
     - schematic
     - extracted
     - unit
   * - thd
     - tt
     - -102.45
     - -102.47
     - dBc
   * - thd
     - ss_cold
     - -101.2
     - -101.22
     - dBc
   * - thd
     - ff_hot
     - -101.26
     - -101.33
     - dBc
   * - thd_stretch
     - tt
     - -102.45
     - -102.47
     - dBc
   * - gain_tt
     - tt
     - 3.9969
     - 3.9969
     - V/V
   * - gain
     - tt
     - 3.9969
     - 3.9969
     - V/V
   * - gain
     - ss_cold
     - 3.9978
     - 3.9978
     - V/V
   * - gain
     - ff_hot
     - 3.9952
     - 3.9952
     - V/V
   * - dc_gain
     - tt
     - 115.23
     - 115.23
     - dB
   * - dc_gain
     - ss_cold
     - 117.24
     - 117.24
     - dB
   * - dc_gain
     - ff_hot
     - 103.78
     - 103.78
     - dB
   * - ugf
     - tt
     - 15.009
     - 15.017
     - MHz
   * - ugf
     - ss_cold
     - 12.421
     - 12.423
     - MHz
   * - ugf
     - ff_hot
     - 18.302
     - 18.325
     - MHz
   * - phase_margin
     - tt
     - 75.387
     - 75.487
     - deg
   * - phase_margin
     - ss_cold
     - 78.366
     - 78.33
     - deg
   * - phase_margin
     - ff_hot
     - 71.737
     - 71.998
     - deg
   * - stability_gain4
     - tt
     - 63.719
     - 64.159
     - deg
   * - stability_gain4
     - ss_cold
     - 63.269
     - 63.593
     - deg
   * - stability_gain4
     - ff_hot
     - 64.656
     - 65.193
     - deg
   * - noise
     - tt
     - 14.511
     - 14.514
     - nV/rtHz
   * - noise
     - ss_cold
     - 14.87
     - 14.872
     - nV/rtHz
   * - noise
     - ff_hot
     - 14.082
     - 14.085
     - nV/rtHz
   * - noise_lf_stretch
     - tt
     - 2.5993
     - 2.5993
     - uVrms
   * - noise_lf_stretch
     - ss_cold
     - 2.3977
     - 2.3977
     - uVrms
   * - noise_lf_stretch
     - ff_hot
     - 2.866
     - 2.866
     - uVrms
   * - offset_trimmed_cold
     - tt, worst sample
     - -0.2135
     - -0.2309
     - mV
   * - offset_trimmed_hot
     - tt, worst sample
     - -0.32677
     - 0.27841
     - mV
   * - offset_untrimmed_sigma
     - tt, sigma of the samples
     - 0.50353
     - 0.45819
     - mV
   * - supply_current
     - tt
     - 835.07
     - 835.07
     - uA
   * - startup
     - tt
     - 10.012
     - 10.012
     - us
   * - startup
     - ss_cold
     - 10.023
     - 10.023
     - us
   * - startup
     - ff_hot
     - 10.008
     - 10.008
     - us
   * - startup_unity
     - tt
     - 6.7528
     - 6.7359
     - us
   * - startup_unity
     - ss_cold
     - 7.6101
     - 7.5889
     - us
   * - startup_unity
     - ff_hot
     - 6.4642
     - 6.4903
     - us
   * - core_excess_phase
     - tt
     - 8.3735
     - 8.8514
     - deg
   * - core_excess_phase
     - ss_cold
     - 9.1009
     - 9.6784
     - deg
   * - core_excess_phase
     - ff_hot
     - 7.7316
     - 8.1436
     - deg

The drawn core measures 28900 um² (``signoff run signoff/rinola_core.toml in the same .ci/run``).
