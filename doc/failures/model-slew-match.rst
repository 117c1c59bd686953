Model's slew rate fell short of the transistors' after the tap became a node
============================================================================

The model bench scaled imax once, by the ratio of the transistors' mean slew rate to the
model's at the dc limit. That left the model within 5 % while the tap was a function of VOUT.
Once the tap became a node with C_F and its own capacitance, a run at tt of the new model with
the old scaling, before commit d800c2f (``signoff sim signoff/rinola.toml model --corner tt``), scaled imax from 80.7 to 105.2 uA, by 1.303, but the model's rate
rose only from 5.75 to 6.83 V/us, by 1.188. The model printed 6.84 and 6.82 V/us against the
transistors' 7.83 and 7.15 V/us, probably because the 20 to 80 % window holds part of the
linear settling, which does not scale with imax.

Fix: fit.match_slew takes one proportional step and then secant steps, at most four runs of
the model, and keeps the run closest to the transistors' mean. At tt the fourth run met the
0.5 % tolerance at imax = 125 uA with the model at 7.47 V/us against a mean of 7.49 V/us (same
command, at commit d800c2f). The THD at tt moved by less than 0.01 dB between the two values of imax.
