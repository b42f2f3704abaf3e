Own layout checks
=================

Signoff runs the kit's KLayout deck on every layout. Beside it we measure three things ourselves,
so that a change in a layout generator that moves a substrate tie, widens a line or opens the guard
ring is read by a second route as well:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Script
     - Measures
   * - ``rules/guard_check.py``
     - the ptap ring around the input pair: closed, contacted, on vss and holding every gate
   * - ``rules/latchup.py``
     - LU.b, the distance from every part of N+ Activ in PWell to a tie on vss
   * - ``rules/wide_space.py``
     - M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR, the space beside wide lines

Each reads the GDS with klayout.db and takes its layer numbers and rule values from
``violet_match/kits/ihp_sg13g2.py``. It exits 0 when the layout holds, 1 on a violation and 2 when it
could not check the layout: a missing or unreadable file, a missing layer, no shapes that the rule
covers, or no net labelled vss. ``make guard-check BLOCK=ccc_lna`` and ``make rules BLOCK=ccc_lna``
run them on a built layout, and ``make test`` runs them on every block before signoff.

LU.b
----

The kit's rule document (section 7.2) allows at most 20 um from any part of N+ Activ inside PWell
to a pSD-PWell tie. We take N+ Activ as Activ without pSD, outside NWell and PWellBlock. A tie is
Activ under pSD in the same PWell and off the gate poly, and it counts only where Cont and metal
join it to the net labelled vss. A p+ tap that nothing connects holds the substrate at no
potential, so it is reported and left out.

Each merged N+ shape is measured at its farthest point. The script grows the ties by a disk of
radius r and finds by bisection, to 1 nm, the least r at which they cover the whole shape. The disk
is a 256-gon inscribed in the circle, so a distance can read up to 1.5 nm long at 20 um and never
short. The violation line gives that distance and the point of the shape that needs it, and the
summary gives the worst shape and its margin.

The kit's deck (``rule_decks/feol/7_2_latchup.drc``) grows every p+ tap in PWell by 20 um in 0.5 um
steps and flags an N+ shape that the grown taps do not touch at all. Two cases therefore differ between the routes:

* The deck takes a tap as a tie whether or not metal joins it to vss. With the metal pad that joins
  the reference device's tie to vss left out, the layout passes the deck's drc and lvs and the guard
  check, and only ``rules/latchup.py`` fails it.
* The deck passes an N+ shape of which any part lies within 20 um of a tap. We measure its
  farthest point.

On ccc_lna the worst point lies on the upper edge of the left pair device's N+ Activ (x -15.66 to
-5.08 um, y 165.62 to 170.62 um), halfway between the guard ring's inner left edge at x = -18.86 um
and the device's own tie strip at x = -4.83 um, so it is (18.86 - 4.83) / 2 = 7.015 um from
either. The script reads 7.015 um.

Wide-metal spacing
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Rule
     - Layer
     - Line wider than (um)
     - Parallel run above (um)
     - Space at least (um)
   * - M1.e
     - Metal1
     - 0.3
     - 1.0
     - 0.22
   * - M1.f, M2.f to M5.f
     - Metal1 to Metal5
     - 10.0
     - 10.0
     - 0.6
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39
     - 1.0
     - 0.24
   * - TM2.bR
     - TopMetal2
     - 5.0
     - 50.0
     - 5.0

The rules come from sections 5.16, 5.17 and 5.25 of the rule document. Only the drawing datatype
is read. The wide part of a layer is what is left after shrinking it by half the width threshold
and growing it back, so a line of exactly the threshold is not wide. KLayout's separation check
(projection metrics, whole edges) finds the edges of the layer that face an edge of its wide part,
out to 5 um beyond the rule's space. The script then takes the perpendicular gap of each pair and
its parallel run, the overlap of the two edges along their direction, from the coordinates. A pair
with a run above the threshold is judged, and the nearest one is the rule's margin. For TM2.bR
the wide part is taken outside IND, which holds the spirals, while the neighbour may be any
TopMetal2, as the deck does.

Results on ccc_lna
------------------

From ``make rules BLOCK=ccc_lna`` at 86ffcf6. A rule with no judged pair within 5 um of its
space has a margin above 5 um.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Rule
     - Shapes measured
     - Nearest or worst
     - Margin (um)
   * - LU.b
     - 3 N+ Activ shapes against 4 vss ties
     - 7.015 um from a tie
     - 12.985
   * - M1.e
     - 53 Metal1 shapes, 9 wide parts
     - 1.890 um over a run of 10.54 um
     - 1.670
   * - M1.f
     - 53 Metal1 shapes, none wider than 10 um
     - none
     - above 5
   * - M2.e to M5.e
     - 11, 10, 9 and 9 shapes, with 11, 10, 9 and 9 wide parts
     - none
     - above 5
   * - M2.f to M5.f
     - the same shapes, wide parts only on Metal5 (5)
     - none
     - above 5
   * - TM2.bR
     - 23 TopMetal2 shapes, none wider than 5 um outside IND
     - none
     - above 5

Tests
-----

``tests/cases/rules/cases.py`` writes small layouts for every rule into the test's temporary
folder: LU.b at 19.9 and 20.1 um, a tap with no metal, an N+ strip between the legs of a U-shaped
tap whose farthest point is not a corner, and for each spacing rule the space, the width and the
run 0.01 um either side of their limits. Two wide TopMetal2 lines too close inside IND pass TM2.bR.
Two violations of unequal size are written in both orders, and the summary names the worse one
both times. ``tests/test_rules_cases.py`` runs both scripts on them and on a missing file, a
garbled one and layouts without the rule's layers. ``tests/test_rules_ccc_lna.py`` checks the
figures above against the coordinates of the built layout, and applies two patches to a copy of
the layout generator (``tests/cases/mutations/reference_tie_*.patch``). One leaves out the pad that
joins the reference device's tie to vss, and the other draws that tie 25 um farther away. The
script fails both layouts, at 49.35 um and 26.14 um. In ``signoff run signoff/ccc_lna.toml --only
drc,lvs,pex`` on clones of ba63351 with each patch applied, the kit's deck failed the second only
(LU.b), and drc, lvs and pex passed the first.

The kit's deck (``ihp-sg13g2.drc`` with ``no_recommended=false``, as signoff's drc runs it) was also
run once on every planted layout of ``tests/cases/rules/cases.py`` at 76559db. On the spacing
rules it agrees with our script in every case: it flags the eleven cases 0.01 um too close and
both two-pair cases, and passes the cases 0.01 um apart, too narrow, too short and inside IND. On
LU.b it flags both two-shape cases, as we do. It passes the 20.1 um case, whose nearest part is
19.1 um from the tie, and the case whose only tap has no metal, which our script fails.

Limits
------

Neither script reads the nSD block or DigiSub layers, which our generators never draw. A tie
counts only if it is joined to vss in the cell that is checked, so a block whose ties are joined
one level up must be checked from that level. The parallel run is the overlap of whole edges, so a
pair whose facing edges are partly hidden by a third line between them keeps its full run.
