Extraction
==========

Signoff judges the specification rows on an extracted netlist. Magic cannot extract the kit's
inductor2 spirals, so we extract the block ourselves with ``violet_match/extract.py`` and name
the result as the cell's ``extracted`` netlist in ``signoff/ccc_lna.toml``. ``make ccc_lna``
writes it to ``build/ccc_lna/ccc_lna.extracted.spice`` after the layout, in about one second::

    violet-match extract build/ccc_lna/ccc_lna.gds build/ccc_lna/ccc_lna.spice build/ccc_lna/ccc_lna.extracted.spice

The netlist is flat, is never committed, and has the schematic's port order, net names and
device names. Signoff's pex check reads it, matches it with the schematic and compares its
capacitance with Magic's.

Connectivity and devices
------------------------

klayout.db's ``LayoutVsSchematic`` flattens the top cell and derives the layers as the kit's LVS
deck does: diffusion outside pSD and the gates over it for sg13_lv_nmos, the MIM layer over
Metal5 for cap_cmim, the PolyRes body under SalBlock and EXTBlock with its GatPoly heads for
rppd, and the pwell (the cell's extent outside NWell and PWellBlock) as the substrate, tied to
vss by the guard ring. Every conductor is cut at the IND marker, so the spiral's own metal is
not wiring. Each IND marker becomes an inductor2 device whose ends are the TopMetal pins under
the PCell's LA and LB texts. Its w, s, d and turns are measured from the drawn winding along
the axis through its centre that runs across the leads.

The extracted netlist is then compared with the schematic netlist (klayout's
``NetlistComparer``, W, L, C and R within 1%). The comparison gives every net and device its
schematic name, so ``g1`` and ``g2`` keep their names although they carry no label. A layout
that does not match writes no netlist, and ``make ccc_lna`` goes on so that signoff's lvs and
pex report the fault.

A multi-finger transistor is written finger by finger (``xm1_1`` to ``xm1_26`` for the 26 fingers of
the committed design), so each finger
sits at its own nodes of the wiring. Every finger is written as its share of the whole
transistor: w and ng are those of all the fingers on its diffusion, m is 1/ng, and as, ad, ps
and pd are ng times what klayout measures for the finger, where shared diffusion is split
between its two fingers. Connected in parallel without wiring, the shares are exactly the
schematic's ``w=130u ng=26`` device. The next section gives the reason.

The schematic must give every transistor w, l and a whole ng, and the fingers that the layout
draws on one diffusion must be those ng (a device of 24 fingers drawn as two rows of 12 is
refused). A line that lacks one of them or gives one that is not a number fails with one
``extract:`` line, and no finger count is ever taken by default.

Device form
-----------

The kit's model sees a many-finger transistor differently from the same fingers drawn as lone
transistors, so the extraction must write the form that the schematic and the gm/ID tables
use. The kit's wrapper, subcircuit ``sg13_lv_nmos`` in ``sg13g2_moslv_mod.lib``, passes ng to
the PSP model as nf. PSP computes every local parameter for one finger of w/nf and multiplies
the result by nf. The model card (``sg13g2_moslv_parm.lib``) sets the outer fringe as
``cfrw = '2e-16 / ng'``, so a transistor carries 0.2 fF per um of finger width of outer fringe
on each side once, however many fingers it has. The wrapper also computes as, ad, ps and pd
from ng when they are zero and takes them as given otherwise, with a note that an extractor
which gives them must make the ng adjustment itself.

We write the pair as ng fingers of one transistor everywhere, because that is how the layout
draws it (all its gates on one diffusion, as the kit's PCell with that ng) and how the card
describes such a device. The figures of this section are those of the 24-finger design of
efd8b8b, where the study was made. Before issue 32 the extraction wrote each finger as a lone w=5u ng=1
transistor, which gives every finger the full fringe, and the pair lost 0.63 dB of gain and
40 MHz of peak at tt against the schematic with no wiring at all.

The gate capacitance of one 5 um finger at the pair's bias at tt (V_GS 0.4245 V, V_DS 1.1941 V,
19.1 uA) follows from the card by hand. The oxide gives C'ox = 3.9 eps0 / 2.2404 nm =
15.41 fF/um2, and the finger's channel is 5.01 um by 0.0574 um for capacitance (w - 2 wot +
dwq, l - 2 lap + dlq), so C_ox = 4.435 fF. The source overlap is accumulated and takes the plain
oxide over lov = 29.4 nm. The drain overlap sits 0.77 V below its diffusion and is depleted,
with gamma = 2.23 V^0.5 from novo, which leaves 0.786 of it. The channel is in moderate
inversion. The specific current 2 n mu C'ox U_T^2 W/L is 70.7 uA (n = 1.066 from nsubo, mu =
uo), so the inversion coefficient is 0.27, and the charge-sheet model gives the channel
(n - 1 + c) C_ox / n with c = 0.170.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Term (one finger)
     - ng=24 form (fF)
     - lone finger (fF)
   * - channel
     - 0.983
     - 0.983
   * - source overlap
     - 2.272
     - 2.272
   * - drain overlap
     - 1.787
     - 1.787
   * - outer fringe, both sides (2 cfrw W / ng)
     - 0.083
     - 1.996
   * - total by hand
     - 5.125
     - 7.038
   * - ngspice (cgg + cgsol + cgdol)
     - 4.829
     - 6.742

The hand figure lands 6% above ngspice for the form we use, and 24% below ngspice's lone
finger. The two forms differ by 1.913 fF a finger in ngspice, and the card's fringe gives
2 cfrw W (1 - 1/24) = 1.913 fF by hand. ``tests/test_device_form.py`` makes this calculation
from the card's own text and holds the total to 10% and the difference to 2%.

Other tools write the same pair without a form that can be simulated. Signoff's lvs runs the
kit's KLayout deck on this cell (Magic cannot extract inductor2), which writes 24 devices of
W=5u with their areas and perimeters and no ng. Its reader drops ng from the schematic, so
the comparison sees W and L only and would pass either form. ``signoff extract`` takes our
netlist as the cell's extraction and writes it back unchanged.

Resistance
----------

Each net's shapes on GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 are merged and cut
into rectangles, and each rectangle along its length into pieces of at most five widths (and
no shorter than 10 um). Every piece is a node. Two pieces that touch are joined by the sheet
resistance times the squares from each centre to the shared side. A gate finger's
centre-to-end resistance is taken at a third of that, since its current falls off along the
finger. Vias and contacts between two pieces are one resistor of the stack's per-cut value
divided by the number of cuts. Diffusion regions are one node each, without resistance.
Resistors below 1 mohm are merged away.

Sheet and via resistances are the typical values of the kit's layer stack
(``libs.tech/parasitics/itf/sg13g2_typ.itf``). Each wire carries the temperature coefficient
of its metal from the process specification (3400 ppm/K for Metal1, 3500 for Metal2 to
Metal5, 3700 for TopMetal1 and 3800 for TopMetal2). The thick metals follow the corner: their
resistors are written at the typical sheet resistance and scaled by the corner's parameter, for
example ``R7 outp__3 outp__4 0.0141694 scale={rsh_tm1/0.018} tc1=0.0037``. We write the
typical value with ``scale`` rather than an expression as the value, because signoff's pex
check reads a resistor's value as a number. Thin metals, poly and vias stay at typical.

Capacitance
-----------

Heights and permittivities come from the same layer stack. A conductor's bottom lies on the
dielectrics listed after it in the ITF file, and the permittivity between two heights is the
series value of the dielectrics between them. The table gives the values that ``read_stack`` computes from the
kit's file, beside the process specification's parasitic capacitance table.

.. list-table::
   :header-rows: 1

   * - Layer
     - Bottom (um)
     - Thickness (um)
     - To substrate (aF/um2)
     - Fringe (aF/um of edge)
     - Process specification (aF/um2)
   * - Metal1
     - 1.48
     - 0.42
     - 28.7
     - 44.9
     - 37 (31 to 43)
   * - Metal2
     - 2.40
     - 0.49
     - 16.6
     - 39.2
     -
   * - TopMetal1
     - 6.83
     - 2.0
     - 5.5
     - 39.9
     -
   * - TopMetal2
     - 11.63
     - 3.0
     - 3.2
     - 38.3
     -

Each piece's area looks down through the layers below it. Where it meets another net's wire, it
couples to that wire with the plate capacitance of the dielectric between them (72.6 aF/um2
from Metal2 to Metal1, 42.7 from TopMetal1 to Metal5, 13.0 from TopMetal2 to TopMetal1, against
68, 42.5 and 13 in the process specification). Where it meets its own net, nothing is counted.
Whatever area is left reaches the substrate. The TopMetal1 plate over a MIM is left out, since
the capacitor's model holds it, and so is the poly over a channel. Every edge adds Sakurai and
Tamaru's fringe term to the substrate, 1.40 (t/h)^0.222 eps per unit length. Neighbours on the
same layer couple as eps t L / s over the length they face, when they are closer than five metal thicknesses,
with a wire between them shielding.

The substrate is one node, on the vss net. Spirals keep their model's capacitances, written
outside it: the instance gets ``caps=0``, and its winding capacitance, the oxide capacitance of
each end and the substrate network beneath it are explicit elements, with the node under the
oxide written as a piece of vss. Magic counts the spiral metal as wiring, so this keeps our
total above half of Magic's, which signoff requires.

For ccc_lna the netlist holds 52 devices, 524 resistors and 2296 capacitors, 1371 fF in all,
of which 901 fF belong to the spirals, 324 fF are fringe, 98 fF plate to the substrate, 15 fF
crossings and 33 fF neighbours (``make ccc_lna`` at e2d0673).

Inductance
----------

The long routes of the RF nets carry series inductance, which the RC network alone would
miss. An RF net is one that reaches the LA or LB pin of a spiral, other than vdd, vss and the
substrate, so in ccc_lna these are inp, inn, outp and outn (``extract()`` takes ``rf_nets``, a
set of names, in place of that rule). On such a net, every rectangle on Metal1 to TopMetal2
whose long side is at least twice its short side is a segment along its centre line, with the
short side as its width and the layer's thickness from the stack. A net whose segments add up
to more than 100 um (``routes.RF_MIN_LENGTH``) gets an inductor in each of its segments.

The inductor is placed at the middle of its segment. The rectangle is cut into an even number
of pieces, two at least, and the resistor between the two middle pieces ends at a new node,
from which the inductor runs on to the upper piece. Every segment points toward increasing x
or y, and every inductor's first node lies on that lower side, so the sign of each coupling
follows from the geometry alone.

The values come from ``violet_match/routes.py``. A segment's self term is Grover's partial
self-inductance of a straight bar, L = (mu0 l / 2 pi) [ln(2l / (w + t)) + 1/2 + (w + t) / (3l)].
Two parallel segments couple as filaments on their centre lines with any offset along them,
M = (mu0 / 4 pi) [F(b2 - a1) - F(b1 - a1) - F(b2 - a2) + F(b1 - a2)] with
F(x) = x asinh(x / d) - sqrt(x^2 + d^2), positive when both point the same way. The distance d
includes the height between two layers. Segments closer than the GMD of their sections,
0.2235 (w + t), are taken at that GMD, and that includes collinear ones (d = 0). For a bar
with itself this gives Grover's self term back, so two halves of a bar add up to the whole.
Perpendicular segments do not couple. Every mutual is written as a coupling
``K<n> L<i> L<j>`` of k = M / sqrt(L1 L2), and a set whose inductance matrix is not positive
definite is refused.

The extraction prints one figure for each net, the inductance of its route as the routed
netlist gives it at low frequency. We drive 1 A from the net's spiral pin (or from its label,
where it reaches no spiral) into its transistor pins taken together (or into the node farthest
along its wiring), through the net's resistors with every inductor as a short. With I_i the
current through inductor i from its first node to its second, as the netlist writes it, the
figure is the sum over i and j of I_i I_j M_ij, where M_ii is the self term and M_ij the mutual
of the K line. Where the segments are in series, every I_i is +1 or -1, so the figure is the
sum of the self terms plus twice each mutual with the sign of I_i I_j. The self terms alone
would not do, because a self term grows faster than its length, so a jog that splits a segment
into two would lower their sum although the route gets longer. Segments in parallel share the
current, so the fingers of the pair transistors and the slabs of the MIM bottom plates count
far less than their self terms. The figure is single-ended, since the partner net carries no
current, and it is not the half-circuit value that the sizing takes.

For ccc_lna the extraction finds 133 inductors with 5838 couplings. The table gives the sums
of the self terms, the longest segment and the printed figure of each net.

.. list-table::
   :header-rows: 1

   * - Net
     - Segments
     - Length (um)
     - Sum of L (pH)
     - Longest segment
     - Printed (pH)
   * - outp
     - 32
     - 701
     - 632
     - TopMetal2, 433 um, 461 pH
     - 519
   * - outn
     - 33
     - 711
     - 635
     - TopMetal2, 433 um, 461 pH
     - 519
   * - inp
     - 34
     - 410
     - 256
     - Metal5, 79 um, 53 pH
     - 37
   * - inn
     - 34
     - 407
     - 253
     - Metal5, 84 um, 58 pH
     - 30

The figures come from ``python -m violet_match.extract build/ccc_lna/ccc_lna.gds
build/ccc_lna/ccc_lna.spice OUT --routed ROUTED`` with the extraction of 06c9753, and
``make ccc_lna`` at 698869f printed the same. Before 06c9753 the command printed the sums of the
self terms (0.632 nH for outp).

The two drain risers run side by side 24 um apart, with M = 229 pH (k = 0.50), so in the
differential mode each side sees much less than the sum of its self terms. The sizing takes
the same formula over the floorplan's routes, each pointing from the device to the far end
(``routes.half_circuit_inductance``), and reads 0.298 nH for each drain route and 0.081 nH
for each source route (doc/sizing.rst).

Signoff's pex check accepts no L element in a project's extraction ("L1 is no kit device,
resistor or capacitor"). The netlist that ``make ccc_lna`` writes therefore has every inductor
shorted and no K line, and it says so in its header. It also writes
``build/ccc_lna/ccc_lna.routed.spice`` with them from the same extraction (``violet-match extract
--routed``), and
``make routed`` runs the sp bench on that netlist at every corner and holds it to the s11,
gain and s12 rows, with the rows of ``signoff/pending`` printed as pending. make test runs it
on every layout, and ``signoff/pending`` names the gap as a ``tool:`` row. On the shorted
netlist the same command reads what signoff reads, to the digits printed (10.76 dB of gain at
ss_hot, -27.41 dB of S11 at tt). The inductors move the figures little:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain min (dB)
     - S11 max (dB)
     - K min
     - Gain peak (GHz)
   * - tt
     - 13.79 / 13.76
     - -27.41 / -27.90
     - 3.44 / 2.90
     - 2.238 / 2.233
   * - ss_hot
     - 10.76 / 10.74
     - -20.58 / -20.71
     - 3.86 / 3.32
     - 2.194 / 2.189
   * - ff_cold
     - 16.58 / 16.54
     - -21.82 / -21.89
     - 3.07 / 2.54
     - 2.287 / 2.281
   * - ff_hot
     - 15.31 / 15.29
     - -26.84 / -27.03
     - 3.70 / 3.15
     - 2.290 / 2.284
   * - ss_hot_bcs
     - 12.36 / 12.35
     - -18.41 / -18.55
     - 3.76 / 3.24
     - 2.290 / 2.285
   * - ff_hot_wcs
     - 13.06 / 13.04
     - -30.15 / -30.14
     - 4.04 / 3.48
     - 2.198 / 2.192

Each cell gives the shorted netlist first and the one with inductors second, from
``python -m violet_match.benches.routed`` on both netlists of the design at ae2004c, run on
that tree. The gain peak moves by 6 MHz at most. The tank spiral, C_t and
the output pins all sit at the far end of each drain route, so the route's inductance is in
series with the drain's own capacitance only, and on the schematic 0.3 nH moves the peak by
1 MHz at tt. The peak lies at 2.24 GHz here against 2.44 GHz on the schematic, a shift that
doc/design_review.rst (Extraction, case 4) traced to the output wiring's capacitance.

What the sizing reads back
--------------------------

``Extraction.wiring`` gives the sizing's layout pass (doc/sizing.rst, Wiring) each routed net's
capacitance to ground and to the other routed nets, without the spirals' own capacitors (kind
"spiral"), its series resistance by layer at the typical sheet, from a 1 A solve between the
ends that the inductance uses (the same nodal solve, which also gives every node's voltage, so
each resistor's share is I^2 R), and its series inductance with the partner's route carrying the
opposite current, half the inductance of the loop the two make. A net with no wire reads zero.
``tests/test_layout_loop.py`` holds the capacitance and the resistance of the drain route drawn
alone against hand sums, and a layout of one spiral against its lead stubs.

Checks
------

``tests/test_extract.py`` holds the hand calculations: a Metal1 plate over the substrate, two
crossing wires (Metal1 under Metal2), two neighbours just inside and just outside the coupling
reach in both orders, and a straight TopMetal2 line whose simulated resistance at tt and at
ss_hot must equal rsh times squares times 1 + tc (T - 27). A missing or garbled layer stack
must fail. ``tests/test_extract_spiral.py`` shows that the spiral written with its capacitances
outside the model has the same Y parameters as the model with them inside.
``tests/test_extract_magic.py`` extracts a cell of our primitives without spirals with both
our code and Magic (``signoff extract``) and prints the ratio of the totals.
``tests/test_extract_block.py`` extracts the built ccc_lna and checks the port order, every
finger of each pair transistor at its own gate node as a 1/ng share of the whole device, the
reference and its two dummies on their nets, the measured spiral sizes against the design
file, that only the four signal nets carry inductors, and that a schematic with one device
removed, a pair line without ng or w, with ng not a number or not whole, or with half the drawn
fingers or two devices of half each (13 and 13 against the 26 drawn) is refused with one ``extract:`` line and no
netlist. It also writes the extraction with every wire removed (``extract.without_wiring``,
which keeps the spirals' own capacitances and substrate resistors) and runs the sp bench on it
and on the schematic at tt and ss_hot: gain must agree within 0.1 dB and the peak within
5 MHz. The same netlist with the pair written as lone fingers must miss by more than 0.3 dB
and 20 MHz, so the test would have caught the old form.

``tests/test_routes.py`` checks the self term of a 500 um TopMetal2 bar (546.7 pH) by hand, the
mutual of two antiparallel 300 um bars 20 um apart (-148.0 pH) by hand and against the Neumann
integral of ``spiral_reference.filament_mutual``, its symmetry, the collinear and stacked cases
and the refusal of a diagonal, zero-length or zero-width segment. In ``tests/test_extract.py``
the same 500 um bar is extracted with one inductor of that value, a net of 90 um stays RC while
one of 110 um gets its inductors, and a hairpin of two 304 um legs simulated in ngspice must
show L1 + L2 + L3 - 2M (310 pH), which holds only if the coupling's sign and the node order
agree. The printed figure of the hairpin must equal what ngspice gives. A route with a 32 um
jog must print the hand sum of its self terms and twice the mutual of its legs (558.9 pH),
more than the 546.7 pH of the straight route. Two coupled inductors in parallel must print a
quarter of L1 + L2 + 2M, and a net whose inductors lie off its route, whose route has one end
only, whose inductors close a loop or whose resistor is not a number is refused.
``tests/test_extract_block.py`` drives the wiring of outp and inp from the routed netlist in
ngspice at 10 MHz and holds the printed figures to 0.2% of the result.

Limits
------

The route inductors stay out of the netlist that signoff judges, so only ``make routed`` sees
them. Each segment has one inductor at its middle, which is fine for routes far shorter
than a wavelength. The printed figure is taken at low frequency, where the current of parallel
paths divides by their resistance. At 2.44 GHz it divides by their reactance as well, so for a
net with parallel paths, such as the plates on inp and inn, the figure is only an
approximation there. The rule for segments also takes in the slabs of a wide plate, such as
the MIM bottom plates on inp and inn, which get inductors of about 20 pH that no current
really sees. Fringe capacitance is not shielded by wires below or beside, which overstates
it for dense wiring. A gate finger fed from both ends gets R/12, the distributed value, but
one fed from a single end would get R/6 against R/3. Diffusion and the MIM's top-plate vias
carry no resistance.
