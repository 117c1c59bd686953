Start-up transient stalled with a weak kick device
==================================================

With an intermediate set of sizes the startup bench at tt and 85 C stopped at 6.36 us
with "timestep too small" on node vbp, even with gear integration. The start-up
pull-down on vbp (xsu3, then 2 um / 1 um) let vbp fall so slowly while the core turned
on that the simulator could not resolve the moment the core took over.

Fix: xsu3 is 4 um / 1 um, a fixed role of the sizing program. The stall did not come
back at any corner or temperature of the startup row. Small changes to other devices
also removed it, so this is a fragile numerical point of the turn-on, and it stays a
hazard whenever the bias is resized. The planted fault no_startup shows that the
startup row fails without the branch.
