Model bench lost the bias at ss_cold
====================================

At ss_cold the first-stage deck stopped twice. Its ac analyses came after the sweeps, and
their operating point no longer converged from the last sweep's end. With that fixed, the
sweep to ±0.4 V of differential input, which steers the pair fully, failed at 60 mV with
"trouble with node vbp". The bias cell in the deck had left its live state.

Fix: the ac analyses run right after the first operating point, the large sweep runs
outward from zero in two halves, and the block decks hold the five bias nets with sources at
the values of the live amplifier at rest, read after its supply ramp. The bias cell's
start-up and liveness are shown by the startup rows and the resting run.
