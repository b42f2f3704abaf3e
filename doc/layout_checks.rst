Own layout checks
=================

Signoff runs the kit's KLayout deck on every layout. Beside it we measure four things ourselves,
so that a change in a layout generator that moves a substrate tie, widens a line, opens the guard
ring or leaves a well floating is read by a second route as well:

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
   * - ``rules/nwell_tie.py``
     - every NWell holds an ntap that metal joins to vdd or vss

Each reads the GDS with klayout.db and takes its layer numbers and rule values from
``violet_match/kits/ihp_sg13g2.py``. It exits 0 when the layout holds, 1 on a violation and 2 when it
could not check the layout: a missing or unreadable file, a missing layer, no shapes that the rule
covers, or no net labelled with the supply that the check looks for. ``make guard-check BLOCK=ccc_lna`` and ``make rules BLOCK=ccc_lna``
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

* The deck takes a tap as a tie whether or not metal joins it to vss. With the Metal1 that joins
  the reference row's ties to the guard ring left out, the deck's drc and the guard check pass the
  layout, and ``rules/latchup.py`` names the three floating ties. Signoff's lvs fails it, because the
  reference's source then reaches vss only through the substrate. The pair's own ties stand 1.6 um
  from the row, so LU.b still holds there.
* The deck passes an N+ shape of which any part lies within 20 um of a tap. We measure its
  farthest point.

On ccc_lna the worst point lies on the upper edge of the left pair device's N+ Activ (x -18.20 to
-5.58 um, y 177.705 to 182.705 um, in the build of efd8b8b). Halfway between the guard ring's inner left edge at
x = -21.40 um and the device's own tie strip at x = -5.33 um is (21.40 - 5.33) / 2 = 8.035 um,
more than the 182.705 - 175.355 = 7.35 um from that edge down to the ring's inner lower edge, so
the farthest points lie on the upper edge, 7.35 um from a tie. The script reads 7.350 um.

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

The rules come from sections 5.16, 5.17 and 5.25 of the rule document. Each asks for the space
when at least one of the two lines is wider than the threshold, so two wide lines and a notch in one
wide shape are held to it as well as a narrow line beside a wide one. Only the drawing datatype is
read. The wide part of a layer is what is left after shrinking it by half the width threshold and
growing it back, so a line of exactly the threshold is not wide. KLayout's space check on the layer
alone (projection metrics, whole edges) finds every pair of facing edges out to 5 um beyond the
rule's space, between two shapes or across a notch in one. Each edge is then cut to the parts that
bound the wide part, and the parallel run of a pair is the longest overlap of such a part of either
edge with the other edge. The script takes the perpendicular gap and the run from the coordinates.
A pair with a run above the threshold is judged, and the nearest one is the rule's margin. For
TM2.bR the wide part is taken outside IND, which holds the spirals, while the neighbour may be any
TopMetal2, as the deck does.

The kit's deck checks the layer against its own wide part with a separation check. When both lines
are wide, every facing edge of the layer lies on an edge of the wide part too, and those coincident
edges shield the pair, so the deck passes two wide lines or a notch in a wide shape at any gap. Our
first version of the script did the same, and a fault draw at review got through both: a 0.4 um
Metal2 strip 0.23 um above a drain pad of ccc_lna and joined to it. That draw is kept as
``tests/cases/mutations/drain_pad_strip.patch``, which the tests apply to a copy of the layout
generator. The script fails it at 0.230 um over a run of 10.420 um (over 8.380 um before the
pair grew to 24 fingers).

NWell ties
----------

An NWell that no ntap joins to a supply floats, and its potential then follows whatever couples
into it. A fault draw at review put a bare NWell square of 0.62 um (the NW.a minimum) under C_dec,
and the review found that the layout passed signoff's drc, lvs and pex, the guard check and our
other two scripts, because none of them asks whether a well is tied. We ran the guard check,
``rules/latchup.py`` and ``rules/wide_space.py`` again on the layout built with that draw, and all
three passed it.

``rules/nwell_tie.py`` merges the NWell shapes and takes each merged shape as one well. Inside a
well, an ntap is Activ without pSD and off GatPoly, as the kit's LVS deck derives it. An ntap ties
its well when a contact lies inside it, Metal1 covers that contact, and the net of that Metal1
carries the label of a supply. The supplies are vdd and vss, and ``--supply NET`` (given once for
each net) replaces them. The nets come from the same extraction as the guard check, from Cont up to
TopMetal2, with the texts on each metal's label datatype (25) as net names.

Every ntap that ties nothing is named with its reason: no contact, no Metal1 on its contacts, an
unlabelled net, or a net whose labels are no supply. A well without a tie fails with a line that
gives its bounding box, for example on the review's draw::

    nwell_tie: NWell at (-0.310, 322.925)-(0.310, 323.545) um floats, it holds no ntap
    nwell_tie: 1 NWell shape measured, 0 ntaps on 0 nets, 1 floating well

A well with one tie passes even if it also holds a loose ntap, which is still named. A layout
without NWell passes and says that it measured 0 NWell shapes. When there are wells but no net
carries a supply label, no tie can be told, so the script exits 2, as ``rules/latchup.py`` does
without vss.

``tests/test_nwell_tie.py`` runs the script on these layouts from ``tests/cases/rules/cases.py``.
Each well is 3 um square with a 1 um ntap in its middle unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 20 56 24

   * - Case
     - Layout
     - Result
   * - ``nw_tied_vdd``, ``nw_tied_vss``
     - the ntap contacted, under Metal1 labelled vdd or vss
     - pass
   * - ``nw_tied_both``
     - one well on each supply
     - pass, 2 nets
   * - ``nw_tied_up``
     - the ntap's Metal1 reaches the vdd label through Via1 and 20 um of Metal2
     - pass
   * - ``nw_one_loose``
     - a 6 um by 3 um well with two ntaps, one on vdd and one on an unlabelled net
     - pass, loose ntap named
   * - ``gatpoly_only``
     - no NWell
     - pass, 0 wells
   * - ``nw_floating``
     - a tied well and the review's bare 0.62 um square 10 um to its right
     - fail, names the square alone
   * - ``nw_unlabelled``
     - the ntap's Metal1 carries no label, and vdd is on a strip that touches nothing
     - fail
   * - ``nw_signal``
     - the ntap's Metal1 is labelled ibias, vdd as above
     - fail, and pass with ``--supply ibias``
   * - ``nw_no_contact``, ``nw_no_metal``
     - the ntap without its contact, or with it and without Metal1
     - fail
   * - ``nw_pplus_only``
     - the well's Activ under pSD, contacted and on vdd
     - fail, no ntap
   * - ``nw_no_supply``
     - the ntap on ibias and no supply label anywhere
     - not checked
   * - missing and garbled file
     - no file, and a text file given as GDS
     - not checked

The review's draw is kept as ``tests/cases/mutations/c_dec_nwell_floating.patch``, which the test
applies to a copy of the layout generator. The script fails the layout built from it and passes the
one built from the generator as it is. ``tests/test_nwell_tie.py`` also reads ``make -n rules`` to
see that the script is run there.

ccc_lna draws no NWell, since its devices are the NMOS pair and reference, MIM capacitors, an rppd
resistor and the kit's spirals. ``make ccc_lna rules BLOCK=ccc_lna`` at 698869f gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Layout
     - NWell shapes
     - ntaps and nets
     - Floating wells
   * - ``build/ccc_lna/ccc_lna.gds``
     - 0
     - 0 and 0
     - 0, pass
   * - built with ``c_dec_nwell_floating.patch``
     - 1
     - 0 and 0
     - 1, fail at (-0.310, 322.925)-(0.310, 323.545) um

The patched row comes from ``rules/nwell_tie.py`` on a layout built from a copy of the generator
of 50e32f4 with the patch applied.

Results on ccc_lna
------------------

From ``make rules BLOCK=ccc_lna`` at ae2004c, whose layout holds the reference row between
the pair's halves. A rule with no judged pair within 5 um of its space has a margin above 5 um. Before a5bbfdc the script judged no pair on Metal2 to Metal5,
since both lines of each near pair there are wide.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Rule
     - Shapes measured
     - Nearest or worst
     - Margin (um)
   * - LU.b
     - 5 N+ Activ shapes against 6 vss ties
     - 7.350 um from a tie
     - 12.650
   * - M1.e
     - 60 Metal1 shapes, 10 wide parts
     - 1.000 um over a run of 6.44 um, a dummy's Metal1 beside the reference's gate
     - 0.780
   * - M1.f
     - 60 Metal1 shapes, none wider than 10 um
     - none
     - above 5
   * - M2.e
     - 15 shapes, 11 with a wide part
     - 1.370 um over a run of 1.35 um, the guard ring's vss stack to the reference's source strip
     - 1.130
   * - M3.e and M4.e
     - 9 and 8 shapes, each with a wide part
     - 1.810 um over a run of 2.50 um
     - 1.570
   * - M5.e
     - 9 shapes, each with a wide part
     - 1.500 um over a run of 8.00 um
     - 1.260
   * - M2.f to M5.f
     - the same shapes, wide parts only on Metal5 (5)
     - none
     - above 5
   * - TM2.bR
     - 21 TopMetal2 shapes, none wider than 5 um outside IND
     - none
     - above 5

By hand from the layout's coordinates, the via stack that joins the guard ring to the vss bar has
its Metal2 upper edge at y = 175.355 um, from x = -3.0 to 3.0 um. The reference's source strip,
which runs from its source strap across to its tie, starts at y = 176.725 um between x = -0.465
and 0.885 um. That gives 1.370 um over a run of 1.350 um, which the script reads.

Tests
-----

``tests/cases/rules/cases.py`` writes small layouts for every rule into the test's temporary
folder: LU.b at 19.9 and 20.1 um, a tap with no metal, an N+ strip between the legs of a U-shaped
tap whose farthest point is not a corner, and for each spacing rule three kinds of pair. A narrow
line beside a wide one has the space, the width and the run 0.01 um either side of their limits.
Two wide lines have the space 0.01 um under and over the rule's, each with the run 0.01 um over and
under. A U of two wide legs has a notch 0.01 um under and over the space, and a depth 0.01 um
under the run. The pair that the fault draw was reduced to, two Metal2 lines 1.0 um wide and 10 um
long 0.23 um apart, is written too. Two wide TopMetal2 lines too close inside IND pass TM2.bR. Two
violations of unequal size are written in both orders, once with narrow lines on Metal1 and once
with wide ones on Metal2, and the summary names the worse one each time.
``tests/test_rules_cases.py`` runs both scripts on them and on a missing file, a garbled one and
layouts without the rule's layers. ``tests/test_rules_ccc_lna.py`` checks the figures above
against the coordinates of the built layout, and applies three patches to a copy of the layout
generator (``tests/cases/mutations/``). ``reference_row_ties_floating.patch`` leaves out the
Metal1 that joins the reference row's ties to the guard ring, and rules/latchup.py names the three
ties and counts three vss ties where the layout has six. ``reference_row_lifted.patch`` draws the row 60 um higher, above
the ring, with its ties 25 um aside, and rules/latchup.py fails it at 26.14 um. In ``signoff run
signoff/ccc_lna.toml --only drc,lvs,pex`` on a copy of the tree with the first patch applied,
drc passed and lvs failed the reference's source, which reaches vss through the substrate alone.
The second patch was not run through signoff.
``drain_pad_strip.patch`` is the fault draw above, which rules/wide_space.py fails. On a clone of
a5bbfdc with it applied, ``signoff run signoff/ccc_lna.toml --only drc,lvs,pex`` and ``make
guard-check`` passed, and ``make rules`` failed M2.e alone.

The kit's deck against our scripts
----------------------------------

The kit's deck (``ihp-sg13g2.drc`` with ``no_recommended=false``, as signoff's drc runs it) was run
once on every planted layout of ``tests/cases/rules/cases.py`` at 76559db. On the spacing rules it
agreed with our script in every case: it flagged the eleven cases 0.01 um too close and both
two-pair cases, and passed the cases 0.01 um apart, too narrow, too short and inside IND. On LU.b
it flagged both two-shape cases, as we do. It passed the 20.1 um case, whose nearest part is
19.1 um from the tie, and the case whose only tap has no metal, which our script fails.

At a5bbfdc the deck's metal tables (``run_drc.py --table=metal1 --table=metaln
--table=topmetal2 --no_density``, recommended rules on) were run once more on every spacing case
and on the ccc_lna layout built with ``drain_pad_strip.patch``. It agrees with our script on 102
of the 127 spacing cases: the 47 of the earlier kinds, and the wide lines and notches that keep the
space or fall short of the run. It differs on the other 25 and on the patched layout, where our
script follows the rule's text:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Case
     - Kit's deck
     - rules/wide_space.py
   * - two wide lines 0.01 um under the space, run 0.01 um over, every rule (11 cases)
     - passes
     - fails
   * - a notch 0.01 um under the space in a wide U, depth 0.01 um over the run, every rule
       (11 cases)
     - passes
     - fails
   * - two Metal2 lines 1.0 um wide and 10 um long, 0.23 um apart
     - passes
     - fails M2.e at 0.230 um
   * - two pairs of 0.4 um Metal2 lines, 0.21 and 0.23 um apart, in either order (2 cases)
     - passes
     - fails M2.e twice, nearest 0.210 um
   * - ccc_lna with ``drain_pad_strip.patch``
     - passes
     - fails M2.e at 0.230 um over 8.380 um

Since signoff's drc runs this deck, ``signoff/pending`` carries the row ``kitdeck:wide_space:*``,
whose reason starts with 'tool:'. ``rules/wide_space.py`` stands in for these cases in ``make
test`` on every layout.

Limits
------

None of the scripts reads the nSD block or DigiSub layers, which our generators never draw. A tie
counts only if it is joined to its supply in the cell that is checked, so a block whose ties are
joined one level up must be checked from that level. The parallel run comes from whole edges, so a pair
whose facing edges are partly hidden by a third line between them keeps its full run along the
wide part.

``rules/nwell_tie.py`` takes a supply label from any cell of the hierarchy, as the guard check
does, and does not ask whether the label is a pin of the top cell. It accepts a well on vss as
tied. It does not read the kit's ntap1 marker (a "well" text over the NWell, which makes LVS
extract the tap as an ntap1 device), so such a tap still counts as a tie.
