Unity-mode loop short of its 60 degree target at ff_hot
=======================================================

With the loop broken between the sense switch and the inverting input and UNITY high, the
phase margin at ff_hot is 55.08° (crossing at 17.3 MHz), 0.08° above the row and below the
60° design target. tt gives 61.1° and ss_cold 65.2°. The amplifier's own margin, read from
VOUT/(VIP − V(inn)), is 71.1° there.

The runs at ff_hot, each on the same openloop deck:

.. list-table::
   :header-rows: 1

   * - change
     - unity-mode margin
   * - sense gates 13.86 um (1 kOhm at ss_cold), with C_F
     - 55.08°
   * - same gates, C_F removed
     - 55.33°
   * - sense gates 27.72 um (500 Ohm at ss_cold), with C_F
     - 56.21°
   * - 13.86 um gates, 1 Ohm in place of the 1 kOhm source (diagnostic only)
     - 66.02°

The 1 kOhm source into the non-inverting gate costs about 11°: the pair's input capacitance
(about 2.3 pF) makes VIP move with the inverting input near the crossing, which the
amplifier's own response does not see. The sense gate's on-resistance and C_F together cost
about 1.5°.

The wider gates were tried and taken out again. The thd bench at tt read −97.9 dBc with them
against −99.7 dBc with 13.86 um gates (either divider), and the model bench at tt then
missed model_thd with 4.40 dB against its 3 dB limit (2.61 dB with the narrower gates). The
gates stay at 1 kOhm.

The remaining 5° to the design target must come from the amplifier, by a lower f_u at
ff_hot or a smaller input capacitance, neither of which is in fb_divider. The row (55°) is
met at every corner, with almost no margin at ff_hot.
