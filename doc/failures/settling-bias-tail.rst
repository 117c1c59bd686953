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
