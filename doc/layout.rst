Layout
======

All four leaves are drawn by short gdstk scripts and built by ``make gds`` into
build/gds: rinola_core (layout/core.py with its pieces pair.py, fold.py and dac.py), bias
(layout/bias.py), out_stage (layout/out_stage.py) and fb_divider (layout/divider.py).
Every device is drawn from the kit's layout rules (SG13G2 Layout Rules, chapters 5 and 6)
by layout/devices.py: sg13_hv MOS rows under thick gate oxide with contacts on every
source and drain strip, P+ and N+ tie rings, via arrays up to TopMetal1, straight rppd and
rhigh bars with the marker layers that the kit needs, and MIM squares. Every size is read
from sizing/sizes.json, so the drawn devices are the netlist's. The pictures are made by
``make layout-png``. Every port of a leaf is a labelled metal shape in its top cell.

Core
----

.. image:: layout.png
   :width: 450


The input pair sits at the top, above a routing channel, with the folding sinks, the
cascodes and the mirror below it and the trim DAC on the left of the fold.

.. list-table::
   :header-rows: 1

   * - group
     - drawing
   * - input pair (xm1, xm2)
     - 96 fingers each in four rows of 48, 2-finger groups in ABBA order over BAAB, so
       both centroids fall on the array's centre. A dummy finger at each row end and a
       dummy row above and below, every dummy on cs. Its own N-well on cs inside an N+
       ring on cs, with a tie strip across the middle for latch-up.
   * - tail (xtail)
     - 61 fingers in two rows beside the pair in the vdd N-well with its own N+ ring,
       joined to the pair's sources by a 3 um Metal3 strap on the centre line
   * - folding sinks (xs1, xs2)
     - 28 fingers each in two rows of 2-finger islands alternating A and B and swapped
       between the rows, with the same centroid for both. Each island has its own
       diffusion because the degenerated sources sa and sb are different nets.
   * - sink resistors (xrs1, xrs2)
     - two straight rppd bars side by side between the NMOS cascodes, inside the P+ ring
   * - NMOS cascodes (xc1, xc2)
     - mirror images either side of the centre line
   * - mirror (xp1, xp2) and its resistors (xrm1, xrm2)
     - one mirror-symmetric row of 2-finger islands, A and B with one centroid, dummies
       on vdd, in the vdd N-well. The two rppd bars side by side outside the well.
   * - PMOS cascodes (xp3, xp4)
     - below the mirror, symmetric about the centre line
   * - trim DAC
     - 63 unit sources in an 8 by 8 array with one empty position, a ring of dummy units
       on vdd around it. Bits 5 to 2 have their centroid on the array's centre, bits 1
       and 0 sit beside it. The six steering pairs and inverters in a row below.

fa and fb come down from the pair as Metal3 straps at equal distance from the centre
line, jog symmetrically on Metal2 in the channel and continue on Metal3 into the fold,
so the two nets have the same length and layers.

Bias
----

.. image:: layout_bias.png
   :width: 450

PMOS groups sit above a Metal2 channel in N-well rings on vdd, NMOS and resistor groups
below it in P+ rings on vss. The channel has one half for each row, joined once for each
net that both rows use, so no placement of the groups can make the rows' verticals cross
(doc/failures/bias-channel-crossing.rst).

.. list-table::
   :header-rows: 1

   * - group
     - drawing
   * - K = 4 pair (xp1, xp2)
     - xp2's eight fingers split into two wells of four on rs, mirror images either side
       of xp1's well on vdd, so both centroids fall on xp1's centre. End dummies on every
       row. The script checks the centroid after placement.
   * - NMOS mirror (xn1, xn2)
     - ABBA on one active area, a dummy on its own active area at each end
   * - R_S (xr1 to xr4)
     - four rppd bars side by side in one P+ ring
   * - degeneration (xrn3, xrn7)
     - 3 and 6 bars in series, equal within the 5 nm grid and adding up to the netlist's
       length, side by side in one ring
   * - xcp, start-up, power-down switches
     - apart from the core: xcp as two rows of 10 fingers, the start-up drawn by one
       function placed once, the switches in small rings of their own
   * - outputs
     - vbp, vbpc, vbnc, vbn and vbo each leave on its own Metal2 track at the right edge

Output stage
------------

.. image:: layout_out_stage.png
   :width: 450

The driver's 86 fingers are two rows (44 and 42) in one vdd N-well ring, with x in the
gate channel between them, so x runs short from the port to every gate and to Rz. The
sink's 35 fingers are two rows (18 and 17) in their own P+ ring, the pd inverter and the
X pull-up in small rings beside it. Rz is an rppd bar beside the out strap at x's height,
and its zc head is stacked up to a TopMetal1 strap into Cc's two 63.685 um MIM squares,
which share one Metal5 bottom plate on out. The out and vdd paths are sized for 2 mA at
85 °C by the current-density rules of the kit's process specification (SG13G2 Process
Specification, section 2.15), and the script prints each path's rating. The narrowest
are the 2 um Metal3 vdd strap (4 mA) and the 3 um Metal3 out strap (6 mA).

Feedback divider
----------------

.. image:: layout_fb_divider.png
   :width: 450

The sixteen rhigh bars lie straight and parallel in one row in the order
FGFFFFGFFGFFFFGF (F a bar of R_F, G one of R_G), symmetric about the row's centre, with a
dummy bar at each end tied to the vss ring. R_F's jumpers run on Metal2, R_G's on Metal3
above R_F's heads, and every head and jumper end has a via array. The tap fb is placed on
a 2 um Metal3 track where the two legs' wiring cancels in the gain. The sense switch and
the unity inverter sit right of the row, and C_F (one 22.3 um MIM square) beside them,
with its bottom plate on fb and its top plate on out.

The extraction the benches simulate holds the divider's wiring resistance as well
(parasitics = "rc" in signoff/fb_divider.toml, merged by ``make extract``). The script
also computes each leg's wiring from the kit's technology values (20 ohm a via cut,
0.103 ohm/sq on Metal2 to Metal5, 0.135 on Metal1, 22 ohm a contact scaled by area) and
prints it with the gain error it implies. For G = 1 + R_F/(R_G + Z) with the drawn bars
the gain moves by +1.05e-4 per ohm at R_F's top and −3.15e-4 per ohm at R_G's end.

.. list-table::
   :header-rows: 1

   * - leg
     - wiring
     - gain error
     - port to its bar
     - budget
   * - R_F
     - 23.590 ohm
     - +2.47e-3
     - out, 0.600 ohm
     - 5 ohm
   * - R_G
     - 7.864 ohm
     - −2.47e-3
     - ref, 0.492 ohm
     - 2 ohm

The legs stand at 3.000 to 1, so the two errors cancel to −1.05e-7 of gain (printed by
``python3 layout/divider.py`` at commit 49cb922). Magic's own resistance values for the
kit (its extraction rules: 0.088 ohm/sq on Metal2 to Metal5, 9 ohm a via) are lower than
the technology values, and its RC extraction gives a nominal ratio of 4.0001 at tt
against 4.0000 with capacitance alone (``signoff sim signoff/fb_divider.toml divider
--corner tt --samples 0`` at commit 49cb922, and the same on a copy of the configuration
with parasitics = "c").

Checks
------

DRC and LVS of each leaf are signed off by its own configuration (signoff/rinola_core.toml,
signoff/bias.toml, signoff/out_stage.toml and signoff/fb_divider.toml): the kit's KLayout
DRC deck, and Magic's extraction matched by netgen. The same run extracts the leaf,
simulates its own row with the other blocks as schematics and reports its area. Results
are in the README's table and in doc/extraction.rst. signoff/fb_divider.toml extracts
resistance as well as capacitance (parasitics = "rc"), so its row and every bench of
signoff/rinola.toml see the divider's wiring resistance.

The benches of signoff/rinola.toml simulate Magic's extractions with their fingers merged
back into one device each (layout/merged.py, ``make extract``). Magic writes one device a
finger: 614 in the core, of which 154 are shorted dummies, 78 in the bias and 132 in the
output stage. The merge gives 41, 31 and 5 MOS devices and keeps every capacitance and
resistor. The divider's RC extraction splits its nets into pieces, so its 14 switch
fingers stay separate devices. Timed with ``signoff sim`` at tt on the core alone: one thd
run took 304 s on Magic's own netlist of the first drawn core (538 fingers) and 45 s on
the merged netlist of the final one, and one trim sample 334 s against 34 s.

Two of the kit's rules, the 20 um reach of every N+ area outside a well to a substrate
tie (LU.b) and the space beside a wide line, were also to be measured by a rule-check
script of the project's own. That script is not built. The sign-off's DRC runs the kit's
KLayout deck, which holds both rules, and the project writes no check that its sign-off
makes. The deck's log of ``signoff run signoff/rinola_core.toml --only drc`` on commit
201821e shows LU.b, M1.e, M1.f, M2.e, M2.f and the TopMetal2 rules executed on the
drawn core, with no error. The layout scripts draw to both rules. The missing script
stays open in signoff/pending as own_rule_check.

``make lvs-klayout`` runs the kit's KLayout LVS deck on every leaf, outside CI, against
its hand-written netlists joined into one CDL file, where the MOS devices are M elements,
the resistors R elements with their substrate node and the MIMs C elements. The deck's
script exits with 0 on a mismatch too, so the target reads the verdict from its log and
fails unless it says PASS. At commit f69a62a the deck matched the core, the output stage
and the divider but not the bias: it sums the lengths of resistor bars in series and
compares the total with the netlist's exactly, and the bias's degeneration resistors,
drawn as three and six bars of a length rounded to the 5 nm grid, came to 154.275 and
308.730 um against 154.270 and 308.735 um. The bars now take lengths that add up to the
netlist's, and ``make lvs-klayout`` reports "Comparison mode: PASS (netlists match)" on
all four leaves in 15 s (commit 3d237c9). The first form of the target passed the
ngspice netlists unchanged, and the deck read no schematic from them
(doc/failures/klayout-lvs-subcircuits.rst).

Area
----

.. list-table::
   :header-rows: 1

   * - leaf
     - size (um)
     - area (um²)
   * - rinola_core
     - 174.4 by 165.7
     - 28,900
   * - bias
     - 311.8 by 59.8
     - 18,645
   * - out_stage
     - 192.3 by 64.9
     - 12,475
   * - fb_divider
     - 258.5 by 35.0
     - 9,046

Areas are the CELL.area_um2 figures of each leaf's ``signoff run`` in .ci/run on a clean clone of commit 49cb922. They are
reported and not bound. In the core the region above the DAC and left of the pair is
empty, so a later placement could save about a fifth of it.
