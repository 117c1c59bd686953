First-stage gain collapsed at ff_hot
====================================

In the hand-sized first cut the output driver (600 um / 0.5 um) held X at 2.95 V at
ff_hot, so the NMOS cascode of the folded cascode saw about 2.6 V from drain to source.
Above about 2.3 V its drain-to-bulk avalanche current bypasses the cascode, and the
first stage's output resistance fell to 2.6 MOhm (71.5 dB of first-stage gain against
82.7 dB with X at 2.4 V).

Fix: the sizing program now bounds the NMOS cascode's drain voltage at 2.3 V at ff_hot
and solves the fold voltage on a grid of 0.6 to 0.8 V. The driver grew to 985 um, and
with the fold node at 0.80 V the cascode sees 2.21 V at ff_hot. The open-loop gain there
is 100.1 dB (full run). The program's own gain at ff_hot is still 10 dB optimistic,
because its output-conductance fit ends at 2.0 V of drain voltage.
