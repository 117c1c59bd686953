Unity-mode loop short of its 60 degree target at ff_hot
=======================================================

With UNITY high and the loop broken between the sense switch and the inverting input, the
phase margin at ff_hot was 55.17° (crossing at 17.2 MHz), 0.17° above the row and below the
60° design target. tt gave 61.1° and ss_cold 65.3°. The amplifier's own margin was 71.3°
there, and the gain-4 loop's 77.2°. In copies of the openloop deck two crossings missed the
row outright: 53.95° at ff, 3.0 V, 85 °C and 53.92° at ss, 3.0 V, −20 °C with bcs passives.

Where the phase goes
--------------------

At ff_hot the unity loop crosses at 17.2 MHz with 124.8° of lag. The dominant pole takes 90°.
The amplifier's own response adds 17.6° there. The rest comes from the circuit around the
amplifier, read by replacing one element at a time in copies of the openloop deck at ff_hot
(not kept):

.. list-table::
   :header-rows: 1

   * - change
     - unity-mode margin
   * - none
     - 55.23°
   * - 1 Ohm in place of the 1 kOhm source
     - 66.15°
   * - output sense gate shorted by 1 mOhm
     - 57.72°
   * - both
     - 69.34°
   * - sense gates 27.72 um (500 Ohm at ss_cold), with C_F
     - 56.21°
   * - 13.86 um gates, C_F removed
     - 55.33°

The 1 kOhm source into the non-inverting gate costs about 11°. The pair's input capacitance
(about 2.3 pF) makes VIP follow the inverting input near the crossing, which the amplifier's
own response does not see. The output gate's on-resistance (517 Ohm at ff_hot) into the same
capacitance costs 2.5°. Neither can be moved without changing the bench's source or the core.

The amplifier's 17.6° is mostly the first stage. By the program's figures at ff_hot (f_u
18.4 MHz, p2 74 MHz, fold pole 138 MHz, mirror pole 87 MHz), Rz of 290 Ohm (319 Ohm at tt)
put the zero at 113 MHz, above p2, so p2 and the zero together left about 4.4° at the
crossing. The fold pole and the mirror's pole-zero pair left about 12.6°. Rz was sized to
place the zero on p2 at ss_cold, which leaves it above p2 at every other corner. The zero is
therefore the one element within reach that acts at the crossing.

Fix
---

Rz now puts the zero below p2, at three times f_u, as a lead: Rz = 1/gm2 + 1/(3 gm1), taken
at the corner that needs the most (ff_hot) and still checked against the zero on p2 at every
corner (design.py, ZERO_OVER_UNITY and miller_resistance). Rz is 464 Ohm at tt, 6.975 um of
rppd at 4 um width. At ff_hot the zero sits at 55 MHz and at ss_cold near 36 MHz, where p2
is 70 MHz. The third pole from Rz and C_X stays above 200 MHz.

Rz was swept in copies of the openloop deck before the program was changed:

.. list-table::
   :header-rows: 1

   * - Rz at tt
     - unity margin, ff_hot
     - unity margin, ff, 3.6 V, −20 °C
     - unity margin, ss_cold
     - f_u, ss_cold (MHz)
     - settling, ss_cold (us)
   * - 319 Ohm
     - 55.25°
     - 55.69°
     - 65.41°
     - 12.31
     - 0.518
   * - 400 Ohm
     - 59.41°
     - 59.87°
     - 69.81°
     - 12.56
     - 0.527
   * - 450 Ohm
     - 61.86°
     - 62.33°
     - 72.43°
     - 12.79
     - not run
   * - 464 Ohm
     - 62.52°
     - 62.94°
     - 73.14°
     - 12.88
     - 0.533
   * - 500 Ohm
     - 64.17°
     - 64.68°
     - 74.96°
     - 13.07
     - not run

The settling figures are the steps bench at ss_cold. The lead costs about 0.1 ns of
settling per Ohm of Rz, all of it on the falling edge, where the error after the slew decays
a little slower before it reaches the bias tail (settling-bias-tail.rst). Three times f_u
keeps the unity loop 2.5° above its target at ff_hot for 15 ns of settling, which stays
within the 0.6 us row.

Results
-------

Runs with Rz at 464 Ohm, on the extracted core, with `signoff sim` at tt, ss_cold and
ff_hot, and openloop again at the six crossings of the crossings configuration:

.. list-table::
   :header-rows: 1

   * - corner
     - unity margin
     - unity crossing (MHz)
     - amplifier margin
     - gain-4 margin
     - f_u (MHz)
   * - tt
     - 68.69°
     - 14.96
     - 83.24°
     - 82.97°
     - 15.55
   * - ss_cold
     - 73.14°
     - 12.51
     - 86.22°
     - 86.31°
     - 12.88
   * - ff_hot
     - 62.52°
     - 17.83
     - 79.52°
     - 79.47°
     - 19.04
   * - ss, 3.0 V, 85 °C, wcs
     - 71.91°
     - 12.10
     - 85.93°
     - 85.82°
     - 12.48
   * - ff, 3.0 V, 85 °C, bcs
     - 61.03°
     - 17.38
     - 79.24°
     - 79.13°
     - 18.62
   * - ff, 3.6 V, −20 °C, bcs
     - 62.94°
     - 18.61
     - 79.56°
     - 79.12°
     - 19.72
   * - tt, 3.3 V, 27 °C, wcs
     - 74.10°
     - 12.57
     - 86.47°
     - 86.18°
     - 12.92
   * - ss, 3.0 V, −20 °C, bcs
     - 61.10°
     - 17.79
     - 78.96°
     - 79.32°
     - 19.03
   * - ff, 3.6 V, 85 °C, wcs
     - 74.10°
     - 12.53
     - 86.52°
     - 85.78°
     - 12.90

The other benches at the three corners (thd, steps, psrr, noise, unity, supply, startup)
gave: THD −97.35 dBc at worst (ss_cold, −99.71 at tt as before), settling 0.533 us and
overload recovery 0.819 us (ss_cold), PSRR 50.59 dB (ss_cold), noise 14.97 nV/√Hz
(ss_cold), unity gain 0.999993 to 1.000 and 835 µA at tt. Start-up took 10.02 us and 8.16 us
in unity mode at worst. The model bench at tt gave model_thd 2.61 dB (limit 3 dB), as before.

The sense gates stay at 1 kOhm at ss_cold. Wider gates gained 1.1° but cost 1.8 dB of THD at
tt and took the model bench past model_thd (4.40 dB against its 3 dB limit), so they were
taken out again.
