Bias resistor bars off their length in the kit's KLayout LVS
=============================================================

Cause
-----

layout/bias.py draws xrn3 (154.27 um) and xrn7 (308.735 um) as three and six rppd bars in
series, each first taken as l/3 or l/6 and rounded to the 5 nm grid. The bars then added up
to 154.275 and 308.730 um. Magic and netgen in signoff's LVS accept that (sizes within 1 %),
but the kit's KLayout LVS deck sums series bars and compares the total length with the
netlist's exactly, so ``make lvs-klayout`` at commit f69a62a reported "netlists do not
match" on sn3 and sn7 for the bias. The target still exited with 0, because the deck's
script does so on a mismatch too, so only its log showed the failure.

Fix
---

The bars take grid lengths that add up to the netlist's exactly, equal within 5 nm
(commit 3d237c9), and the make target reads the verdict from the deck's log and fails
unless it says PASS. The kit's deck then matches all four leaves.
