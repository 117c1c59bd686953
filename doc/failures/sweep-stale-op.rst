Device sweeps returned one stale operating point
================================================

The first version of sizing/sweep.py saved more than 1000 operating-point vectors in one
deck, and ngspice then returned the same operating point for every step of the DC sweep,
so the tables were flat and every fit was meaningless.

Fix: the sweep is split by channel length, each deck saving a few hundred vectors, and
sweep.py stops with an error when a swept table comes back flat.
