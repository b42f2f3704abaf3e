inductor2 spiral model
======================

The kit's ``inductor2`` PCell (library SG13_dev) draws a symmetric octagonal spiral in
TopMetal2, with TopMetal1 crossings between the turns and TopMetal1 leads for more than one
turn. The kit has no simulation model for it, so we wrote our own: a lumped pi network in
``models/inductor2.lib`` whose element values are ``.param`` expressions of the PCell's
parameters. The schematic and the extracted netlist instantiate the same subcircuit, and
``violet_match/passives.py`` computes the same numbers in Python for the sizing.

No field solver and no silicon measurement backs this model. Every value below comes from
closed-form expressions and the kit's layer stack, and four terms of the series L are fitted
to our own Greenhouse reference of the drawn PCell.

Using the model
---------------

The netlist includes the file and sets the TopMetal2 sheet resistance of the corner, and
nothing else::

    .include /path/to/models/inductor2.lib
    .param rsh_tm2=0.011
    xL1 a b vss inductor2 w=9e-6 s=2.1e-6 d=142.91e-6 nr_r=5

The .lib file defines no ``rsh_tm2`` of its own, because signoff sets it per corner (0.011 at tt,
0.0145 at ss_hot, 0.0075 at ff_cold and ff_hot, ohm/sq at 27 C).

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Meaning
   * - LA, LB
     - the two ends, at the PCell's pins 30 um below the outer winding
   * - sub
     - substrate under the spiral (the LVS deck's third terminal)

.. list-table:: Parameters
   :header-rows: 1

   * - Name
     - Default
     - Meaning
   * - w
     - 2e-6
     - track width, m (2 to 20 um, on a 0.01 um grid)
   * - s
     - 2.1e-6
     - spacing between turns, m (2.1 to 4 um, on a 0.005 um grid)
   * - d
     - 15.48e-6
     - inner diameter across flats, m (0.01 um grid), from the PCell minimum to an outer
       diameter of 300 um
   * - nr_r
     - 1
     - turns, a whole number from 1 to 10
   * - caps
     - 1
     - 0 removes every capacitance of the model
   * - lscale
     - 1
     - multiplies the series L alone, for the sensitivity runs of doc/spiral_sensitivity.rst, and
       stays 1 in every design

The PCell has a minimum inner diameter that grows with w, s and the turns (its
``inductor_minD``). Asked for less, the PCell silently draws the minimum while its label keeps
the value asked, so schematic and layout would disagree. The model refuses such an instance
instead: ngspice stops on ``r_geometry_below_pcell_minimum``, and ``Spiral`` raises
``ValueError``. For example, w = 8 um with five turns needs d of at least 123.97 um, and
``passives.min_inner_diameter`` gives the figure for any geometry.

``caps=0`` is there for the extracted netlist. Magic counts the spiral's metal as wiring, so
our extraction writes the oxide and substrate capacitances as explicit elements (the values of
``passives.capacitances``) and instantiates the spiral with ``caps=0``, so that nothing is
counted twice.

Network
-------

::

          +------- C_w -------+
          |                   |
    LA ---+--- L ---- R ------+--- LB
          |                   |
        C_ox                C_ox
          |                   |
     R_si || C_si        R_si || C_si
          |                   |
         sub                 sub

Geometry follows the PCell's code (``ihp/inductors_code.py``). Turn i, counted from the
inside, has an inner width across flats of d + 2i (w + s + 0.01 um), because the PCell adds one
grid step to every turn's pitch. The outer diameter is D = d + 2w + 2(n - 1)(w + s + 0.01 um),
and the IND marker reaches 30 um further on every side. A regular octagon of width a across
flats has a perimeter of 8(sqrt 2 - 1) a and an area of 2(sqrt 2 - 1) a^2.

The current path is the centre line of the turns, less the gap between the two lead
connections, plus two leads of 30 um + (n - 1)(w + s) + w/2 each. The leads are TopMetal2 for
one turn and TopMetal1 otherwise. Each of the n - 1 crossings puts 2 x_via + w of the path on
TopMetal1, and for n > 1 there are 2n TopVia2 arrays of round((w + 0.06 um)/1.96 um - 0.5)
vias a side (the PCell's count, half rounded to even). On the PCell drawings in the test, the
TopMetal2 area over w is within 5% of this TopMetal2 length.

Inductance
~~~~~~~~~~

We start from the current-sheet expression for octagons (Mohan et al., 1999), over a sheet
that is n whole pitches wide, so that each turn owns one pitch p = w + s + 0.01 um of it (w for
a single turn)::

    L_sheet = mu0 n^2 d_m c1/2 (ln(c2/rho) + c3 rho + c4 rho^2)
    d_m = d + w + (n - 1) p,  rho = n p / d_m,  c1..c4 = 1.07, 2.29, 0, 0.19

d_m is the centre-line diameter of the middle turn. The sheet carries each turn's current
evenly over its pitch and has no thickness. Rosa's corrections (Grover, Inductance
Calculations, the chapter on single-layer coils) take it to n separate tracks of width w and
thickness t::

    L_w = L_sheet - (mu0/2 pi) l (A + B),  l = 8 (sqrt 2 - 1) n d_m
    A = ln(0.2235 (w + t) / (0.2231 p))
    B = (2/n) sum over k = 1 .. n-1 of (n - k) e_k,  e_k = ln k - ln(g_k / p)

0.2235 (w + t) is the geometric mean distance of the track's section and 0.2231 p that of its
share of the sheet, and g_k is the geometric mean distance of two coplanar strips of width p
whose centres are k pitches apart. B is 0.1137 for two turns and 0.2180 for five, the values
of Grover's table.

The inner turn is open over g = 2 x_lead, where the leads join it (x_lead is each lead's
distance from the axis, (w + s)/2 for one or two turns and x_via + 1.5 w + s for more). The gap takes its share of L_w in
proportion to its length, so the winding loses 2 (g/l) L_w and keeps the gap's own bar
inductance. The two leads add the loop of two parallel bars with opposite currents,
2 (L_self - M) after Grover, with L_self = (mu0/2 pi) l (ln(2l/(w + t)) + 1/2 + (w + t)/3l).
Two fitted terms take what these closed forms leave out, the mutual inductance between the
leads and the winding, and what the corners of a track of finite width add::

    L = L_w (1 - 2g/l) + L_bar(g) + 2 (L_self - M)
        + (mu0/2 pi) (g (a + b (n - 1) + c ln(d_m/g)) + k n (w + t))
    a, b, c = 0.363, 3.488, -2.490,  k = 5.969

The four coefficients are a least-squares fit of the relative error to the reference of the
drawn layout (below) over 248 spirals, from ``PDK=ihp-sg13g2 .venv/bin/python -m
violet_match.spiral_reference --fit`` at commit 3682b79. The command draws 200 geometries at random (seed 7)
and the least inner diameter of eight widths at every turn count, and prints the worst
error of the fit, -1.26%. The fit covers w from 2 to 20 um, s from 2.1 to 4 um, 1 to 10
turns and an outer diameter up to 300 um, which is every geometry that
``passives.choose_spiral`` searches. Outside that range ``passives.series_inductance`` raises
``ValueError`` and ngspice stops on ``r_geometry_outside_fitted_range``.

Up to commit 09aa04e the model used the current-sheet expression over the metal alone, from
d to D, with nothing for the track's thickness or the gap, and read 4.5% high for L_d and 24%
high for the PCell's default. The closed-form steps above are the cause. A sheet only
n w + (n - 1) s wide puts the turns' currents closer together than their pitch, a sheet of
no thickness has a smaller geometric mean distance than the 3 um track, and the inner turn
was counted as closed. Each of them adds inductance, so the bias had one sign. For the L_d
of that design (w = 8 um, s = 2.1 um, d = 124.32 um, five turns), whose reference is
5.944 nH, the terms moved L as follows. Each row adds one term of ``passives.inductance_terms``
at 3682b79, and the first row is the former expression.

.. list-table::
   :header-rows: 1

   * - Step
     - L (nH)
   * - current sheet from d to D, and the leads' loop
     - 6.216
   * - sheet five whole pitches wide
     - 6.096
   * - Rosa's A
     - 6.047
   * - Rosa's B
     - 5.922
   * - gap in the inner turn
     - 5.768
   * - fitted lead term
     - 5.862
   * - fitted corner term
     - 5.928

Resistance
~~~~~~~~~~

::

    R_27 = rsh_tm2 (l_TM2 / w) F_TM2 + rsh_tm1 (l_TM1 / w) F_TM1 + N_arrays R_via / N_vias
    R(T) = R_27 (1 + 3800e-6 (T - 27 C))

TopMetal1 follows the TopMetal2 corner at the typical ratio of the two sheets in the .itf file,
rsh_tm1 = rsh_tm2 x 0.018/0.011, so that one parameter sets the corner. R_via is the .itf
file's 1.1 ohm per TopVia2 and does not follow the corner.

F is the skin-effect factor at 2.44 GHz for current entering through one face of a slab of
thickness t, which is the assumption of Yue and Wong (1998) solved for a finite thickness::

    F = x/2 (sinh x + sin x) / (cosh x - cos x),  x = 2t/delta,  delta = sqrt(rsh t / (pi f mu0))

At rsh_tm2 = 0.011 ohm/sq the skin depth is 1.85 um and F is 1.49 for the 3 um TopMetal2 (1.10
for TopMetal1). Yue and Wong's own approximation, t / (delta (1 - exp(-t/delta))), gives 2.02.

The temperature coefficient is applied to the whole R by a resistor model with tc1 = 3.8e-3 and
tnom = 27, so R at 85 C is exactly 1.2204 times R at 27 C. The model sets tnom itself, which
keeps it independent of ``.option tnom`` (the kit's .spiceinit leaves it at ngspice's default
of 27 C).

Capacitances
~~~~~~~~~~~~

The dielectrics below TopMetal2 in ``libs.tech/parasitics/itf/sg13g2_typ.itf`` add up to
h = 11.63 um (the trench oxide included) with a series permittivity of 4.18, or 3.18 aF/um2.
TopMetal1 sits 6.83 um above the substrate, and its top is 2.8 um below TopMetal2. The oxide capacitance treats
the footprint of the winding as one plate, because the gaps between turns are small against h,
and adds the fringe of its outer and inner edges and the two leads outside the winding after
Sakurai and Tamaru (1983)::

    C_ox,total = eps0 er (A/h + 1.40 (t/h)^0.222 P) + leads
    A = 2(sqrt 2 - 1)(D^2 - d^2),  P = 8(sqrt 2 - 1)(D + d)

Half of it sits at each end. The substrate is taken as a half space of silicon at 2 S/m (the
SG13G2 stack of the kit's openEMS examples, which the installed kit leaves out). The spreading
resistance of a disc of the footprint's area, radius a = D sqrt(2(sqrt 2 - 1)/pi), is R_sub = 1/(4
sigma a). Each end gets R_si = 2 R_sub and C_si = eps_si / (sigma R_si), so R_si C_si is the
dielectric relaxation time of the silicon (53 ps).

The winding capacitance C_w counts the capacitances inside the spiral, each weighted by the
square of its share of the end-to-end voltage, with the voltage taken to fall evenly along the
path. The inductor2 winding runs outwards on alternating halves and back on the others, so
neighbouring turns i and i + 1 differ by (n - 1 - i)/n of the voltage, and the inner gaps
dominate. The terms are the sidewalls of neighbouring TopMetal2 turns (eps t/s), the w^2 overlaps
of the crossings and of the TopMetal1 leads under the outer turns (2.8 um of oxide), and the two
leads beside each other outside the winding. A three-turn spiral with w = 5 um, s = 2.1 um and d
= 100 um gets 11.6 fF this way.

Figures
-------

Three geometries at tt (rsh_tm2 = 0.011, 27 C), from ``PDK=ihp-sg13g2 .venv/bin/python -m
violet_match.passives 8e-6,2.1e-6,148.76e-6,5 7.5e-6,2.1e-6,117.53e-6,5 5e-6,2.1e-6,100e-6,3``.
L is the series inductance and L_eff the inductance seen at 2.44 GHz into one end with the
other end and the substrate grounded. R is at 2.44 GHz, and Q and the self-resonance are
taken the same way as L_eff. The first two are the geometries that
``passives.choose_spiral`` picks for an effective 8 nH and 6 nH within 250 um.

.. list-table::
   :header-rows: 1

   * - w (um)
     - s (um)
     - d (um)
     - nr_r
     - D (um)
     - L (nH)
     - L_eff (nH)
     - R (ohm)
     - Q
     - f_SR (GHz)
   * - 8
     - 2.1
     - 148.76
     - 5
     - 245.6
     - 7.167
     - 8.000
     - 7.69
     - 9.03
     - 7.62
   * - 7.5
     - 2.1
     - 117.53
     - 5
     - 209.4
     - 5.598
     - 6.000
     - 7.46
     - 8.81
     - 9.49
   * - 5
     - 2.1
     - 100.00
     - 3
     - 138.4
     - 1.799
     - 1.815
     - 5.82
     - 4.62
     - 25.44

The sized design in designs/ccc_lna.json uses w = 8.5 um, s = 2.1 um and five turns for both
spirals, with d = 131.48 um for L_s and 132.23 um for L_d. The same command with
``--rsh-tm2`` and ``--temp`` gives at the CI corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - rsh_tm2 (ohm/sq)
     - T (C)
     - L_s: R (ohm)
     - L_s: Q
     - L_d: R (ohm)
     - L_d: Q
   * - tt
     - 0.011
     - 27
     - 6.81
     - 9.60
     - 6.84
     - 9.59
   * - ss_hot
     - 0.0145
     - 85
     - 9.58
     - 7.36
     - 9.61
     - 7.35
   * - ff_cold
     - 0.0075
     - -40
     - 4.35
     - 13.18
     - 4.36
     - 13.14
   * - ff_hot
     - 0.0075
     - 85
     - 7.12
     - 9.29
     - 7.15
     - 9.27

Reference from the drawn layout
-------------------------------

``violet_match/spiral_reference.py`` gives a second figure for L and R that does not use the
model's formulas. It draws the PCell with KLayout, reads the TopMetal2 and TopMetal1 shapes of
the GDS, and takes each track's centre line from its outline (a mitred track of constant
width has its centre line through the midpoints of facing corners). Tracks that abut or
overlap on one layer join at the middle of their overlap, and tracks on the two layers join
at the middle of the TopVia2 array between them. The path runs from pin to pin, leads
included, and a layout that does not form one such path is refused.

L follows Greenhouse (1974). Each straight segment adds Grover's self inductance of a bar of
rectangular section, and every pair of segments adds its mutual inductance with its sign. The
mutual terms are Neumann's integral over four filaments spread across each track's width, at
the metal's mid height from the layer stack, so 45 degree segments and the TopMetal1 crossings
are counted as drawn. Collinear pieces of one track are joined into one straight run first.
The via arrays add a vertical bar each. DC R counts the squares along the centre line of each
metal at the typical sheet resistance of the .itf file, and each via array's vias in parallel
at 1.1 ohm each. The tests hold the code to Grover's formulas for one bar (84.12 pH for 100 um
at w + t = 5 um), for two parallel bars 20 um apart (108.54 pH as a loop), for two filaments
end to end and for two meeting at 45 degrees, all within 1%. A closed octagon of 8 um by 3 um
track whose mean of flats and corners is 200 um reads 0.3% below Grover's circular ring of the
same mean diameter and section (0.4757 nH), and the test allows 3%. With eight filaments in place of four
(``spiral_reference.inductance(segments, 8)``, run at 3682b79), L moves by +0.04% for the
first cut's L_s, -0.01% for the wide two-turn spiral and -0.17% for the PCell's default.

The reference reads high when a straight run is cut into pieces shorter than about w + t,
because neighbouring pieces then couple as thin filaments. A 20 um bar of 8 um by 3 um reads
13% high in four pieces, and a 128-sided ring of the same track 9.5% high against Grover. Both
stand as known failures in ``tests/test_spiral_reference.py``. The PCell's tracks are long
runs, but each crossing has jogs a few um long and each corner is mitred, so part of the
fitted corner term above may come from this effect rather than from the metal.

The figures below come from ``PDK=ihp-sg13g2 .venv/bin/python -m violet_match.spiral_reference``
(the PCell's default, the first cut's L_s and a wide two-turn spiral) and the same command
with ``--grid``, at commit 3682b79 and 27 C. Model R is ``passives.series_resistance``, at DC in the first table
and at 2.44 GHz in the second.

.. list-table::
   :header-rows: 1

   * - w, s, d (um), turns
     - L reference (nH)
     - L model (nH)
     - difference
     - DC R reference (ohm)
     - DC R model (ohm)
     - difference
   * - 2, 2.1, 15.48, 1
     - 0.0404
     - 0.0408
     - +0.9%
     - 0.6371
     - 0.6370
     - -0.0%
   * - 9, 2.1, 138, 5
     - 6.6143
     - 6.5938
     - -0.3%
     - 4.9604
     - 4.9011
     - -1.2%
   * - 10, 4, 150, 2
     - 1.2598
     - 1.2627
     - +0.2%
     - 1.6445
     - 1.6276
     - -1.0%

The grid spreads 16 geometries over the fitted range: widths of 4 to 12 um at the least inner
diameter that the PCell draws or the greatest that the 250 um floorplan allows, the block's L_s
and L_d, and the edges of the fit at 2 and 20 um, ten turns and 300 um. None of them is in the
fit. ``tests/test_spiral_reference.py`` holds every one within 2% in L, and the worst is -1.03%
at ten turns of 2 um track.

The skin factor sits between two bounds. Current that enters the track through one face is
the model's case (1.49 for TopMetal2 and 1.10 for TopMetal1 at typical sheet resistance).
Current that enters through both faces evenly halves the thickness that each face feeds (1.04
and 1.01). On the reference's squares at 2.44 GHz the model lies between the two on every
geometry of the grid, and on the one-face bound for a single turn, whose squares the model
counts exactly as drawn. Current crowding at the inner turns and the proximity of
neighbouring turns are in neither bound.

.. list-table::
   :header-rows: 1

   * - w, s, d (um), turns
     - L reference (nH)
     - L model (nH)
     - difference
     - R, both faces (ohm)
     - R, model (ohm)
     - R, one face (ohm)
   * - 4, 2.1, 24.42, 1
     - 0.0587
     - 0.0592
     - +0.78%
     - 0.434
     - 0.622
     - 0.622
   * - 4, 2.1, 180.9, 6
     - 13.2184
     - 13.3007
     - +0.62%
     - 16.224
     - 21.394
     - 21.509
   * - 6, 2.5, 101.52, 3
     - 1.7934
     - 1.7974
     - +0.22%
     - 3.399
     - 4.362
     - 4.405
   * - 6, 3, 165.92, 5
     - 8.1361
     - 8.1670
     - +0.38%
     - 8.285
     - 11.016
     - 11.106
   * - 8, 2.1, 213.78, 2
     - 1.9884
     - 1.9969
     - +0.43%
     - 2.688
     - 3.626
     - 3.645
   * - 8.5, 2.1, 131.48, 5
     - 6.2951
     - 6.2767
     - -0.29%
     - 5.150
     - 6.814
     - 6.889
   * - 8.5, 2.1, 132.23, 5
     - 6.3320
     - 6.3140
     - -0.28%
     - 5.167
     - 6.838
     - 6.913
   * - 8, 2.1, 123.97, 6
     - 8.5438
     - 8.4987
     - -0.53%
     - 6.498
     - 8.626
     - 8.720
   * - 10, 2.1, 230, 1
     - 0.6041
     - 0.6054
     - +0.21%
     - 0.974
     - 1.396
     - 1.396
   * - 10, 2.1, 150.12, 4
     - 4.6513
     - 4.6467
     - -0.10%
     - 3.624
     - 4.838
     - 4.892
   * - 12, 2.1, 108.29, 2
     - 0.8695
     - 0.8706
     - +0.12%
     - 1.140
     - 1.492
     - 1.510
   * - 12, 2.1, 197.78, 2
     - 1.7179
     - 1.7213
     - +0.20%
     - 1.704
     - 2.301
     - 2.318
   * - 2, 2.1, 45.53, 10
     - 9.0234
     - 8.9300
     - -1.03%
     - 39.607
     - 46.252
     - 46.529
   * - 20, 4, 260, 1
     - 0.6228
     - 0.6211
     - -0.27%
     - 0.562
     - 0.805
     - 0.805
   * - 16, 2.1, 231.78, 2
     - 1.9912
     - 1.9925
     - +0.06%
     - 1.472
     - 2.000
     - 2.017
   * - 4, 4, 147.82, 10
     - 28.3392
     - 28.2675
     - -0.25%
     - 27.999
     - 36.877
     - 37.147

Limits
------

- No field solver and no silicon measurement backs any of these values. The model's series L
  lies from -1.03% to +0.78% of our own Greenhouse reference on the grid, and the worst of
  the 248 spirals of the fit is -1.26%. That reference is checked against Grover's formulas only.
- There is no coupling between spirals. The layout keeps spirals at least one outer diameter
  apart, or the mutual inductance must be estimated and added to the benches.
- Four terms of the series L are fitted to the reference, and the model refuses geometries
  outside the fitted range.
- The PCell's own estimate for its default geometry (w = 2 um, s = 2.1 um, d = 15.48 um, one
  turn) is 33.303 pH and 577.7 mOhm. The model gives 40.8 pH and the reference 40.4 pH, and the
  model's DC resistance of 637.0 mOhm is 10.3% above the PCell's. Both misses against the
  PCell's estimate stand as known failures in the tests, since the PCell does not say which
  part of the path its estimate covers.
- R has no current crowding in the inner turns and no proximity effect. Neither was computed
  here, so the sign of the error they leave in R and Q is not known. The skin factor is a
  one-dimensional estimate, and the section above gives the range that it sits in.
- R is evaluated at 2.44 GHz only, so an operating point sees it too (6.81 ohm instead of 4.94
  ohm at DC for L_s). The skin factor stays at its 27 C value while the whole R follows
  3800 ppm/K. With the skin depth growing with resistivity, R of that spiral would rise only
  about 1.10 times from 27 C to 85 C, so the model reads about 10% high when hot.
- TopMetal1 follows rsh_tm2 at the typical sheet ratio instead of the corner's own rsh_tm1, and
  the vias do not follow the corner.
- The substrate is a uniform half space. The epitaxial layer, the PWell block under the IND
  marker and the distance to the substrate ties are ignored.
- The winding capacitance assumes an even voltage fall along the path and only the parallel
  plate between sidewalls. The oxide capacitance neglects the passivation above the spiral.

Tests
-----

``tests/test_passives.py`` runs the subcircuit in ngspice 45 (batch, ``-n``, one thread, in
pytest's temporary folder) and checks it against ``passives.py`` at 2.44 GHz: series L and R
within 1% at nine geometries with ``caps=0``, the full input impedance within 1% with the
capacitances, and R at 85 C against 27 C equal to 1.2204 within 1% at rsh_tm2 of 0.011 and
0.0145. It draws the PCell in KLayout and compares the outer diameter, the minimum inner
diameter, the via count and the TopMetal2 length with the model. It also checks that the .lib
constants match the .itf file and the kit module and its Rosa and fitted constants those of
``passives.py``, that geometries below the PCell minimum and
garbled inputs (geometry, sheet resistance and .itf files in ``tests/cases/spiral``) are
refused, and that the choice of geometry takes the highest Q in either order of candidates
and searches the fitted range only. ngspice and ``passives.py`` both refuse a geometry just
outside that range. ``tests/test_spiral_reference.py`` draws the three geometries and the grid
of the reference and holds the model to it within 2% in L, and its AC R between the two
bounds. It checks the reference's partial inductances against Grover's formulas and Rosa's B
against Grover's values, feeds the 2% check and the R bounds values just past each limit, and
refuses drawn spirals whose tracks do not form one path from pin to pin and geometries that
are missing or garbled. The raised coefficient of ``tests/cases/mutations`` is applied to a
copy of the package, and the reference catches it.
