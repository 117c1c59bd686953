Settling tail from the bias core
================================

The first run of the steps bench (tt) took 0.59 us to settle a falling 1 V output step
to 0.24 mV and 0.86 us to recover from the upper overload, against 0.39 us to 0.49 mV.
After the fast part of the step the output carried a second tail with a time constant
near 250 ns, and every bias line moved with it: vbn, vbnc and vbpc by 24 to 135 mV at
first, vbp and vbo by 3 to 7 mV.

Diagnostic runs at tt with an ideal 20 pF on one line at a time (copies of bias.spice,
not kept) found the line that matters. On vbn the falling step took 0.60 us, on vbnc
0.57 us, on vbpc 0.59 us, on vbo 0.61 us and on all three of vbn, vbnc and vbpc 0.58 us.
On vbp it took 0.38 us. The input pair's common source (cs) moves with the input and
kicks vbp through the tail's gate-drain capacitance. The constant-gm core feeds back
positively with a loop gain near 2/3 (K = 4), so vbp's impedance is about three times
that of its diode, and the tail current, the DAC, vbn and vbo recover with it. vbo sets
the out_stage sink, so its share reaches the output without the fold's common-mode
cancellation. A low-pass filter on the gate of the vbo branch alone (1 Mohm, 5 pF, ideal)
cut the falling step to 0.52 us.

Fix: xcp, a PMOS of 200 um by 10 um (20 fingers) with its gate on vbp and its source,
drain and well on VDD, about 10 pF. Half of it (5 pF) gave 0.39 us at tt but 0.69 us at
ss_cold. 5 pF of NMOS gate on nb together with 5 pF of PMOS gate on vbp gave the same figures as 10 pF on
vbp alone (0.50 us falling at ss_cold), so the single device was kept.

With xcp the slower edge is the rising one at ss_cold (0.598 us against the 0.6 us
limit), and that edge is set by the loop's own overshoot of about 190 mV and its
ringing, not by the bias.

On the final circuit (CI run of commit b0b3e79, extracted core, with the larger Rz of the
unity-mode fix, doc/failures/unity-margin-source.rst) the slower edge takes 0.352, 0.533 and
0.244 us at tt, ss_cold and ff_hot. It is the falling edge at ss_cold and the rising one at
the other two corners. The core's schematic, with its
estimated wire loads, gives 0.452, 0.671 and 0.248 us (doc/extraction.rst), so the settling
row has margin only on the extracted core, and the 0.5 us design target is missed at
ss_cold on both.

Second round: toward 0.5 us on both netlists
--------------------------------------------

Where the tail comes from
~~~~~~~~~~~~~~~~~~~~~~~~~

Diagnostic runs used copies of the steps deck at ss_cold, cut off after the falling step
(45 us) and saving the bias lines and fold nodes. They were not kept. On the schematic core
the falling step left 0.31 mV at 0.5 us, decaying with a time constant of 0.6 to 0.7 us.
vbp was 1.07 mV low, nb and vbo about 0.7 and 1.1 mV high, vbnc 3.8 mV high and fa and fb
4.8 mV high, all with the same slow decay. vbn had been kicked by +27 mV through the sinks'
gate-drain capacitance while fa slewed 1.7 V up, and crossed zero near 0.5 us.

Each line was then held at its settled value by 1 uF, precharged by a buffer and switched
onto the line at 33.5 us:

.. list-table::
   :header-rows: 1

   * - line held (schematic core)
     - rising edge (us)
     - falling edge (us)
   * - none
     - 0.515
     - 0.671
   * - vbp
     - 0.557
     - 0.360
   * - vbn
     - 0.566
     - 0.405
   * - vbo
     - 0.520
     - 0.579
   * - vbnc
     - 0.519
     - 0.632

The falling tail is vbp, and vbn through xp3. The input's common source falls by 250 mV on a
falling output step, and the tail's gate-drain capacitance pulls vbp down by about 1.5 mV. The
rising edge gets slower whenever the bias tail is removed. On that edge the loop's own overshoot
(31 to 34 mV at ss_cold, after fb slews 1.8 V up and has to discharge again) decays with about
50 ns, and the bias tail, of the opposite sign, hides part of it. With vbp held the extracted
core takes 0.531 us on the rising edge, so no bias capacitance alone can bring both edges
within 0.5 us.

Why the schematic core is slower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wire loads are not the cause. The extracted core with all of its 251 coupling capacitors
removed gave 0.465 and 0.530 us (rising, falling), against 0.496 and 0.533 with them. The
schematic core with pre_layout=0 on every sg13_hv device of fc_stage and trim_dac gave the
same 0.465 and 0.530 us. With pre_layout=1, the kit's default, the model adds an estimate of
the drawn device's overlap and fringe capacitance (lov and cfrw in the kit's sg13_hv
parameters), which the extraction replaces with the capacitance actually drawn. pre_layout=0
on the tail alone took the falling edge from 0.671 to 0.363 us, so the schematic is slower
mainly through its estimate of the tail's vbp to cs capacitance. Adding the extraction's
capacitors to the schematic as ideal elements made it slower still (0.883 us falling, 0.819 us
for the 44 fF between vbp and cs alone), because the schematic then carries the model's
estimate and the drawn capacitance together.

Attempts
~~~~~~~~

The first two attempts used ideal capacitors in copies of the netlists (steps at ss_cold,
rising and falling edge in us):

.. list-table::
   :header-rows: 1

   * - change
     - extracted core
     - schematic core
   * - 10 pF more on vbp
     - 0.514, 0.449
     - 0.536, 0.364
   * - 5 pF more on vbp
     - 0.507, 0.466
     - 0.528, 0.371
   * - 10 pF more on vbp, C_F at 0.75 of its size
     - 0.455, 0.418
     - 0.466, 0.429
   * - 10 pF more on vbp, C_F at 0.5 of its size
     - not run
     - 0.559, 0.549
   * - C_F at 2 and 3 times its size
     - not run
     - 0.761, 0.853 and 1.062, 1.088

A smaller C_F passes only because the larger overshoot (49 mV) rings back through zero just
inside the band at 0.5 us, and half of C_F misses again, so it was not kept.

The third attempt, on a branch that was not merged, makes the loop faster. Cc is drawn at 0.9 of the program's optimum (11.07 pF
at tt, two 60.415 um squares), and the Miller zero moves to 2.4 f_u (Rz 535 ohm at tt) to keep
the unity-mode loop above 60 degrees at ff_hot. Cc at 0.9 with Rz unchanged left that loop at
58.17 degrees, and Cc at 0.95 (60.38 degrees) left the schematic's rising edge at 0.511 us.
xcp is doubled to 400 um by 10 um in 40 fingers, about 20 pF and 4000 um2 of gate, while the
two Cc squares give back 810 um2. By the program's estimate p2 now sits at 3.6 f_u at ff_hot,
below the program's own ratio of 4, and the measured margins below are what hold it.

Results of the third attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs with ``signoff sim`` at tt, ss_cold and ff_hot on the extracted core, and steps on the schematic core (``--schematic``):

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
     - before
   * - settling, extracted core
     - 0.467 us (rising; falling 0.392)
     - ss_cold
     - 0.533 us
   * - settling, schematic core
     - 0.487 us (rising; falling 0.296)
     - ss_cold
     - 0.671 us
   * - overload recovery
     - 0.760 us
     - ss_cold
     - 0.819 us
   * - stability_unity
     - 61.35°
     - ff_hot
     - 62.52°
   * - ugf
     - 14.67 MHz
     - ss_cold
     - 12.88 MHz
   * - phase_margin
     - 79.90°
     - ff_hot
     - 79.52°
   * - stability_gain4
     - 79.19°
     - ff_hot
     - 79.47°
   * - dc_gain
     - 103.76 dB
     - ff_hot
     - unchanged
   * - thd
     - −97.87 dBc
     - ss_cold
     - −97.35 dBc
   * - gain
     - 3.9952
     - ff_hot
     - not compared
   * - psrr
     - 51.54 dB
     - ss_cold
     - 50.59 dB
   * - noise
     - 14.97 nV/√Hz
     - ss_cold
     - 14.97 nV/√Hz
   * - unity_gain
     - 0.999993
     - ff_hot
     - 0.999993
   * - pd_current
     - 14.79 nA
     - ff_hot
     - not compared
   * - wakeup
     - 4.26 us
     - ss_cold
     - not compared
   * - startup, startup_unity
     - 10.02 us, 8.70 us
     - ss_cold, 85 °C
     - 10.02 us, 8.16 us
   * - supply_current (judged at tt)
     - 835.07 uA
     - tt
     - 835 uA

The slower edge at tt and ff_hot takes 0.329 and 0.229 us on the extracted core and 0.338 and
0.230 us on the schematic. noise_lf_stretch stays at 2.87 uVrms (ff_hot) as on its pending
row. The model, trim and distortion benches were not run with this change.

At the six crossings of the crossings configuration (openloop and steps on the extracted core) the slower edge takes at most 0.418 us
(tt with wcs passives) and overload recovery at most 0.718 us. The unity-mode loop falls to
59.77° at ff, 3.0 V, 85 °C with bcs passives and to 59.83° at ss, 3.0 V, −20 °C with bcs
passives (61.03° and 61.10° before), above the 55° row but below the 60° design target.
ugf is at least 14.18 MHz there.
At the crossings (openloop and steps) settling was at most 0.418 us, and the unity-mode margin fell to
59.77° at ff, 3.0 V, 85 °C and 59.83° at ss, −20 °C with bcs passives (61.03 and 61.10°
before).

Decision
~~~~~~~~

The third attempt was not merged. It moves Cc off the program's optimum and puts p2 below
the program's own 4 f_u at ff_hot, it takes the unity-mode margin under its 60° target at
two crossings, and it doubles a gate capacitor that is already 2000 um², all for margin on
the 0.5 us design target. The settling row (0.6 us) is met on the extracted core, which
judges it. The circuit stays as in the CI run of commit b0b3e79: 0.533 us at ss_cold on the
extracted core and 0.671 us on the schematic core, whose model estimate of the tail's overlap
capacitance the extraction replaces. The rising edge, set by the loop's own overshoot, and
the vbp tail on the falling edge remain the places to work on when the leaves are drawn.
