Layout of the core
==================

rinola_core, the folded-cascode first stage with the trim DAC, is drawn by
layout/core.py, a gdstk script, and built by ``make gds`` into
build/gds/rinola_core.gds. Every device is drawn from the kit's layout rules (SG13G2
Layout Rules, chapter 5) by layout/devices.py: sg13_hv MOS rows under thick gate oxide
with contacts on every source and drain strip, P+ and N+ tie rings, via arrays and
straight rppd bars. Every size is read from sizing/sizes.json, so the drawn devices are
the netlist's. The picture below is made by ``make layout-png``.

.. image:: layout.png
   :width: 450

Placement
---------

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
so the two nets have the same length and layers. Every port of rinola_core is a labelled
metal shape at the cell's edge.

Checks
------

DRC and LVS are signed off by ``signoff run signoff/rinola_core.toml``: the kit's
KLayout DRC deck, and Magic's extraction matched by netgen. The same run extracts the
core, simulates the core's own row (its first-stage excess phase at 10 MHz, between the
bias and out_stage schematics) and reports the area. Results are in the README's table
and in doc/extraction.rst.

The benches of signoff/rinola.toml simulate Magic's extraction with its fingers merged
back into one device each (layout/merged.py, ``make extract``). Magic writes one device a
finger, 614 in all, of which 154 are shorted dummies. The merge gives 45 devices and keeps
every capacitance. Timed with ``signoff sim`` at tt: one thd run took 304 s on Magic's own
netlist of the first drawn core (538 fingers) and 45 s on the merged netlist of the final
one; one trim sample took 334 s on Magic's netlist and 34 s merged.

Two of the kit's rules, the 20 um reach of every N+ area outside a well to a substrate
tie (LU.b) and the space beside a wide line, were also to be measured by a rule-check
script of the project's own. That script is not built. The sign-off's DRC runs the kit's
KLayout deck, which holds both rules, and the project writes no check that its sign-off
makes. The deck's log of ``signoff run signoff/rinola_core.toml --only drc`` on commit
201821e shows LU.b, M1.e, M1.f, M2.e, M2.f and the TopMetal2 rules executed on the
drawn core, with no error. The layout scripts draw to both rules. The missing script
stays open in signoff/pending as own_rule_check.

``make lvs-klayout`` runs the kit's KLayout LVS deck on the same GDS, outside CI, against
the three hand-written netlists joined into one CDL file, where the MOS devices are M
elements and the resistors R elements with their substrate node. On the final core it
reports "Comparison mode: PASS (netlists match)", with 45 devices after combining fingers
(41 MOS and the four rppd bars), in 6.5 s. The first form of the target passed the
ngspice netlists unchanged, and the deck read no schematic from them
(doc/failures/klayout-lvs-subcircuits.rst).

Area
----

The core measures 174.4 by 165.7 um, 28,900 um² (rinola_core.area_um2 of ``signoff run
signoff/rinola_core.toml`` in the CI run of commit 3dd6a7b). The area is reported and not
bound. The region above the DAC and left of the pair is empty, so a later placement could
save about a fifth of it.
