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

A multi-finger transistor is written finger by finger (``xm1_1`` to ``xm1_20``, each w=5u
ng=1) with the source and drain areas and perimeters that klayout measures, where shared
diffusion is split between its two fingers. Each finger then sits at its own nodes of the
wiring. The kit's model takes as, ad, ps and pd as given when they are nonzero.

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
``tests/test_extract_block.py`` extracts the built ccc_lna and checks the port order, the
twenty fingers of each pair transistor at their own gate nodes, the measured spiral sizes
against the design file, and that a schematic with one device removed is refused with one
``extract:`` line and no netlist.

Limits
------

The extraction has no inductance. Each route is a resistor ladder with capacitance, so the
drain routes to the tank spirals miss their partial inductance (issue 10). Fringe capacitance
is not shielded by wires below or beside, which overstates it for dense wiring. A gate
finger fed from both ends gets R/12, the distributed value, but one fed from a single end
would get R/6 against R/3. Diffusion and the MIM's top-plate vias carry no resistance.
