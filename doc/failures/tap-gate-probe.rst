Tap gate's on-resistance read through the divider, then stalled the start
=========================================================================

The openloop bench first read the tap gate's on-resistance with fb_divider's out and ref tied
to the test level and 1 mV forced across from that level to the sense port. It printed
7.55 kOhm at tt, because the tap is reached only through the divider's Thevenin resistance
(7.5 kOhm), which took nearly all of the 1 mV.

A B source that held the sense port 1 mV below the tap itself, v(xgtap.fb), read the gate
alone in the DC sweep, but the liveness transient at tt then stopped at 50 ps with "timestep
too small" on that source's branch, so the bench printed no gain-4 figure at all.

Fix: the tap gate takes a forced 0.5 uA into its sense end, and the on-resistance is the drop
across the gate over that current. The current source is zero in the transients and the
operating point, and is raised only for the DC sweep. The tap rises about 5 mV above the
sweep level. A separate deck at ss_cold, with 2 uA forced, agreed within 1 % with a bare gate
read at 1 mV across at the same level.
