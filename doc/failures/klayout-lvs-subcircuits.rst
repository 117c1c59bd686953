Kit's KLayout LVS read no schematic
===================================

The first ``make lvs-klayout`` passed the hand-written netlists to the kit's KLayout LVS
deck as they are, with every transistor and resistor an X line calling the kit's
subcircuit. The deck extracted the layout and reported "Netlists don't match" without
naming a difference, and its database held no circuit from the schematic side. A kit
inverter drawn as M lines matched, and the same inverter written with X lines did not:
the deck's netlist reader builds devices only from M and R elements.

Fix: the target writes one CDL file in which the sg13_hv devices are M elements and the
rppd resistors R elements with their substrate node, and strips the inline comments. The
deck then reports that the netlists match.
