Transient from a supply ramp stops at the bias turn-on
=======================================================

The supply bench stopped at 5.98 us into its 10 us ramp with "timestep too small",
naming node vbp. This is the moment the beta multiplier's core leaves its zero-current
state, and trapezoidal integration could not follow the turn-on of the vbp diode at the
default tolerances.

Fix: every bench that starts from a supply ramp (supply, startup, and the liveness starts
of noise and openloop) sets ``.options method=gear reltol=1e-4``. The thd bench keeps
trapezoidal integration at its own tight tolerances, because gear's damping would
understate distortion, and it ramps the supply over 2 us without trouble.
