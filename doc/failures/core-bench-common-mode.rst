Core bench read the common-mode path as excess phase
====================================================

The first version of the core bench drove vip alone while the loop held the inverting
input, and read the first stage's output current into X with X at ac ground. It printed
46, 53 and 37 degrees of excess phase at 10 MHz (tt, ss_cold, ff_hot, schematic), far
from the few degrees that the fold and mirror poles allow. A single-ended drive moves
the tail node cs by half the input, and above a few MHz the large cs and vbn
capacitances turn that common-mode swing into an output current that the mirror does
not cancel, so the figure measured common-mode rejection, not the differential path.

Fix: the bench drives the pair differentially. vip carries +0.5 and the reference
carries -2/3, which puts -0.5 on the inverting input through the divider while vout
stays at ac ground. The figure became 8.3, 9.3 and 7.5 degrees on the schematic.
