Trim steps stalled at the code edge
===================================

In the first run of 30 mismatch samples, 5 samples stopped with "timestep too small"
on node vbp 3 ns after a trim-code edge. The DAC switches couple each 10 ns edge into
the vbp line, which carries the tail and the 63 DAC unit gates, and trapezoidal
integration could not follow the kick at the default tolerances.

Fix: the trim step deck uses ``.options method=gear reltol=1e-4``, as the other benches
that start from a ramp do. The offset is read as the average of the last 2 us of a
30 us settle, so gear's damping does not bias it. The 5 samples were rerun by hand with
the fix and trimmed to within 0.33 mV.
