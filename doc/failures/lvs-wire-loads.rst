LVS refused the core's wire loads
=================================

The first LVS of the drawn core failed with "the schematic holds ideal elements, which
can't be drawn" on the cparasitic wire loads of fc_stage and trim_dac. Those loads were
estimates that stood in for wiring until the core was drawn.

Fix: fc_stage and trim_dac carry no wire loads. The extraction gives their wiring
instead, and the program takes the drawn core's wiring on fa, x and md from that
extraction. The loads between blocks stay in rinola.spice.
