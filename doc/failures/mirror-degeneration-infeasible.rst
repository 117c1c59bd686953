Program infeasible with a degenerated mirror
============================================

With 0.1 V of rppd degeneration in the mirror's sources the program found no feasible
point at any grid voltage. Phase one named the unity-gain frequency at ss_cold, 14.6 %
short. The degenerated diode's conductance is gm / (1 + gm R), which adds c_md R to the
mirror's time constant, and with the mirror pole held at 8 f_u the program could not
keep f_u at its 12 MHz target.

Fix: the mirror carries half the signal, so its pole comes with a zero at twice its
frequency. At 4 f_u that doublet costs about the phase that a real pole costs at 8 f_u,
and the program now holds the mirror pole at 4 f_u and counts half its time constant in
the phase-margin sum. The openloop bench read 71.7 degrees at ff_hot on the resulting
schematic, against 72.2 before the degeneration.
