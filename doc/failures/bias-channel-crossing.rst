Bias layout could not be drawn without its start-up
===================================================

The first drawing of the bias joined its two rows of device groups through one channel of
Metal2 tracks, one track a net, with the upper row's Metal3 verticals coming down to it and
the lower row's going up. A vertical from the upper row to a track below the one that a
lower-row vertical reached at the same x would cross it, so the script searched each
device for a free x. The bias itself drew, passed DRC and matched in LVS. With the planted
no_startup fault applied, the start-up's groups were gone, the power-down groups moved
about 40 um to the left, and layout/bias.py stopped with "no free place for a pd vertical"
on a single-finger switch 1.26 um wide, whose two verticals had four positions between
them. A fault that cannot be drawn is an error of the faults check and not a catch.

Fix: the channel has an upper half for the upper row's verticals and a lower half for the
lower row's, with a track in each half for every net of both rows and one vertical that
joins the two. Verticals of the two rows can no longer meet, wherever the groups fall. The
channel grew by ten tracks (6 um), and the bias's area from 16,774 to 18,645 um². Both
fault copies now draw, pass DRC and match their patched netlists in LVS.
