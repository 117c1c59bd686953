Noise and open-loop benches passed with the start-up removed
============================================================

With the start-up branch deleted from a copy of bias.spice, the startup and supply
benches failed as they should, but noise still reported 17.9 nV/rtHz and openloop its
margins. Both benches took their liveness from ``op``, and the operating-point solver
(gmin and source stepping) lands on the live state of the constant-gm bias even where
the circuit, powered up, would stay dead.

Fix: both benches first run a 40 us transient from a 10 us supply ramp with every node
at 0 V and take the liveness measures (VOUT within 10 mV of 1.5 V, tail current within
half of its design value) at its end. Their figures are printed only when that start
was alive. The supply source carries both a DC value, used by ``op``, ``ac`` and
``noise``, and the ramp, used by the start.
