inductor2 spiral model
======================

The kit's ``inductor2`` PCell (library SG13_dev) draws a symmetric octagonal spiral in
TopMetal2, with TopMetal1 crossings between the turns and TopMetal1 leads for more than one
turn. The kit has no simulation model for it, so we wrote our own: a lumped pi network in
``models/inductor2.lib`` whose element values are ``.param`` expressions of the PCell's
parameters. The schematic and the extracted netlist instantiate the same subcircuit, and
``violet_match/passives.py`` computes the same numbers in Python for the sizing.

No field solver and no measurement backs this model. Every value below comes from
closed-form expressions and the kit's layer stack.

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
     - track width, m (at least 2 um, on a 0.01 um grid)
   * - s
     - 2.1e-6
     - spacing between turns, m (at least 2.1 um, on a 0.005 um grid)
   * - d
     - 15.48e-6
     - inner diameter across flats, m (0.01 um grid)
   * - nr_r
     - 1
     - turns, a whole number from 1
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

The winding uses the current-sheet expression for octagons (Mohan et al., 1999)::

    L_w = mu0 n^2 d_avg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2)
    d_avg = (D + d)/2,  rho = (D - d)/(D + d),  c1..c4 = 1.07, 2.29, 0, 0.19

The two leads add the loop inductance of two parallel bars with opposite currents, 2 (L_self -
M) after Grover, with L_self = (mu0/2 pi) l (ln(2l/(w + t)) + 1/2 + (w + t)/3l).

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
violet_match.passives 9e-6,2.1e-6,142.91e-6,5 8.5e-6,2.1e-6,166.94e-6,4 5e-6,2.1e-6,100e-6,3``.
L is the series inductance and L_eff the inductance seen at 2.44 GHz into one end with the
other end and the substrate grounded. R is at 2.44 GHz, and Q and the self-resonance are
taken the same way as L_eff. The first two are the geometries that
``passives.choose_spiral`` picks for an effective 8 nH and 6 nH within 250 um. The hand-sized
first cut used L_s with w = 9 um, d = 138 um and 5 turns and L_d with w = 9 um, d = 168 um and 4
turns. The sized design in designs/ccc_lna.json uses w = 8 um and 5 turns for both, with d =
128.25 um for L_s and 124.32 um for L_d.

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
   * - 9
     - 2.1
     - 142.91
     - 5
     - 249.8
     - 7.154
     - 8.000
     - 6.90
     - 9.59
     - 7.58
   * - 8.5
     - 2.1
     - 166.94
     - 4
     - 247.6
     - 5.578
     - 6.000
     - 6.09
     - 10.00
     - 9.34
   * - 5
     - 2.1
     - 100.00
     - 3
     - 138.4
     - 1.964
     - 1.983
     - 5.82
     - 5.02
     - 24.35

At the other corners the same command with ``--rsh-tm2`` and ``--temp`` gives, for the two
block spirals:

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
     - 6.90
     - 9.59
     - 6.09
     - 10.00
   * - ss_hot
     - 0.0145
     - 85
     - 9.70
     - 7.51
     - 8.56
     - 7.61
   * - ff_cold
     - 0.0075
     - -40
     - 4.41
     - 12.73
     - 3.88
     - 13.88
   * - ff_hot
     - 0.0075
     - 85
     - 7.21
     - 9.30
     - 6.36
     - 9.67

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
are counted as drawn. The via arrays add a vertical bar each. DC R counts the squares along
the centre line of each metal at the typical sheet resistance of the .itf file, and each via
array's vias in parallel at 1.1 ohm each. The tests hold the code to Grover's formulas for one
bar (84.12 pH for 100 um at w + t = 5 um), for two parallel bars 20 um apart (108.54 pH as a
loop), for two filaments end to end and for two meeting at 45 degrees, all within 1%. Going
from four to eight filaments moves L by less than 0.05% at the three geometries below.

The three geometries are the PCell's default, the first cut's L_s and a wide two-turn spiral.
The figures come from ``PDK=ihp-sg13g2 .venv/bin/python -m violet_match.spiral_reference`` at
commit 48ce670, at 27 C. Model R is ``passives.series_resistance`` at DC.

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
     - 0.0407
     - 0.0505
     - +23.9%
     - 0.6371
     - 0.6370
     - -0.0%
   * - 9, 2.1, 138, 5
     - 6.616
     - 6.898
     - +4.3%
     - 4.960
     - 4.901
     - -1.2%
   * - 10, 4, 150, 2
     - 1.261
     - 1.345
     - +6.7%
     - 1.645
     - 1.628
     - -1.0%

The tests hold the model to the reference within 5% in L and 10% in DC R. L misses at the
default geometry and at the wide two-turn spiral, and both stand as known failures in
``tests/test_spiral_reference.py``. At the default geometry the current sheet reads high for a
2 um track under 3 um of metal, as the PCell's own estimate already showed. The first cut's
L_s agrees within 4.3%. A raised current-sheet coefficient (1.17 in place of 1.07 in both
files) moves it to +13.9%, and a test applies that change to a copy and sees the miss.

The skin factor sits between two bounds. Current that enters the track through one face is
the model's case (1.49 for TopMetal2 and 1.10 for TopMetal1 at typical sheet resistance).
Current that enters through both faces evenly halves the thickness that each face feeds (1.04
and 1.01). On the reference's squares at 2.44 GHz this gives:

.. list-table::
   :header-rows: 1

   * - w, s, d (um), turns
     - R, both faces (ohm)
     - R, one face (ohm)
     - R, model (ohm)
   * - 2, 2.1, 15.48, 1
     - 0.661
     - 0.948
     - 0.948
   * - 9, 2.1, 138, 5
     - 5.104
     - 6.827
     - 6.753
   * - 10, 4, 150, 2
     - 1.692
     - 2.266
     - 2.245

Current crowding at the inner turns and the proximity of neighbouring turns are in neither
bound.

Limits
------

- No field solver and no measurement backs any of these values.
- There is no coupling between spirals. The layout keeps spirals at least one outer diameter
  apart, or the mutual inductance must be estimated and added to the benches.
- The current-sheet expression treats the winding as a thin sheet. For narrow windings under
  3 um of metal it reads high: for the PCell's default geometry (w = 2 um, s = 2.1 um, d = 15.48
  um, one turn) the model gives 50.46 pH, of which 15.2 pH is the leads, against the PCell's own
  estimate of 33.303 pH. Its DC resistance of 637.0 mOhm is 10.3% above the PCell's 577.7 mOhm.
  Both misses stand as known failures in the tests.
- R has no current crowding in the inner turns and no proximity effect. Neither was computed
  here, so the sign of the error they leave in R and Q is not known. The skin factor is a
  one-dimensional estimate, and the section above gives the range that it sits in.
- R is evaluated at 2.44 GHz only, so an operating point sees it too (6.90 ohm instead of 5.00
  ohm at DC for the first geometry above). The skin factor stays at its 27 C value while the whole R follows
  3800 ppm/K. With the skin depth growing with resistivity, R of that spiral would rise only about 1.10
  times from 27 C to 85 C, so the model reads about 10% high when hot.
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
within 1% at seven geometries with ``caps=0``, the full input impedance within 1% with the
capacitances, and R at 85 C against 27 C equal to 1.2204 within 1% at rsh_tm2 of 0.011 and
0.0145. It draws the PCell in KLayout and compares the outer diameter, the minimum inner
diameter, the via count and the TopMetal2 length with the model. It also checks that the .lib
constants match the .itf file and the kit module, that geometries below the PCell minimum and
garbled inputs (geometry, sheet resistance and .itf files in ``tests/cases/spiral``) are
refused, and that the choice of geometry takes the highest Q in either order of candidates.
``tests/test_spiral_reference.py`` draws the three geometries of the reference and holds the
model to it, checks the reference's partial inductances against Grover's formulas, and refuses
drawn spirals whose tracks do not form one path from pin to pin.
