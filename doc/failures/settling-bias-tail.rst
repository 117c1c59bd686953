Settling tail from the bias core
================================

Cause
-----

The first run of the steps bench (tt) took 0.59 us to settle a falling 1 V output step to
0.24 mV. After the fast part of the step the output carried a second tail with a time
constant near 250 ns, and every bias line moved with it. The input pair's common source
(cs) follows the input and kicks vbp through the tail's gate-drain capacitance. The
constant-gm core feeds back positively with a loop gain near 2/3 (K = 4), so vbp's
impedance is about three times that of its diode, and the tail current, the DAC, vbn and
vbo recover with it. Runs with an ideal 20 pF on one line at a time (copies of bias.spice,
not kept) cut the falling step to 0.38 us only on vbp.

Fix
---

xcp, a PMOS of 200 um by 10 um (20 fingers) with its gate on vbp and its source, drain and
well on VDD, about 10 pF. Half of it gave 0.39 us at tt but 0.69 us at ss_cold, and 5 pF on
nb with 5 pF on vbp gave the same figures as 10 pF on vbp alone.

In the CI run of commit b0b3e79 (extracted core) the slower edge takes 0.352, 0.533 and
0.244 us at tt, ss_cold and ff_hot, within the 0.6 us row. The schematic core gives 0.452,
0.671 and 0.248 us, because the kit's pre_layout=1 estimate of the tail's overlap
capacitance (vbp to cs) is larger than the drawn one. On both the 0.5 us design target is
missed at ss_cold.

Attempts toward the 0.5 us target
---------------------------------

Steps at ss_cold, rising and falling edge in us, with ideal capacitors in copies of the
netlists for the first three rows:

.. list-table::
   :header-rows: 1

   * - change
     - extracted core
     - schematic core
   * - none
     - 0.496, 0.533
     - 0.515, 0.671
   * - 10 pF more on vbp
     - 0.514, 0.449
     - 0.536, 0.364
   * - 5 pF more on vbp
     - 0.507, 0.466
     - 0.528, 0.371
   * - 10 pF more on vbp, C_F at 0.75 of its size
     - 0.455, 0.418
     - 0.466, 0.429
   * - Cc at 0.9 of the optimum, Rz for a zero at 2.4 f_u, xcp doubled
     - 0.467, 0.392
     - 0.487, 0.296

Holding vbp alone cures the falling edge but leaves the rising one at 0.531 us, because
that edge is set by the loop's own overshoot (31 to 34 mV at ss_cold), so no bias
capacitance alone brings both edges within 0.5 us. A smaller C_F passes only by ringing
back through zero inside the band (half of C_F misses again). The last attempt passed at
every corner, but it took the unity-mode margin to 59.77 deg at one crossing of the ranges
(ff, 3.0 V, 85 C, bcs passives), below its 60 deg target, and put p2 at 3.6 f_u at ff_hot,
below the program's own ratio of 4.

Decision
--------

None of the attempts was kept. The settling row (0.6 us) is met on the extracted core,
which judges it. With every leaf drawn and extracted (CI run of commit 49cb922) the slower
edge takes 0.349, 0.499 and 0.242 us at tt, ss_cold and ff_hot, so the 0.5 us target is
met by 1 ns at ss_cold. The schematics give 0.451, 0.671 and 0.249 us (doc/extraction.rst).
The rising edge's overshoot and the vbp tail on the falling edge remain the places to work
on for margin.
