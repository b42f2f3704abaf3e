Sizing of ccc_lna
=================

``violet-match size specs/ccc_lna.toml`` writes ``designs/ccc_lna.json``, from which
``make ccc_lna`` draws the schematic, the netlist and the layout. The spec file holds the
design conditions (band, 50 ohm per input, supply, current budget, mixer load, pad, ibias
and the sizing margins) and names the locked limits file, whose rows are the targets. The
corners are the seven of the limits file, the crossings ss_hot_bcs, ff_hot_wcs and ss_cold
among them. The sizing has three steps. Equations on our gm/ID tables give a first design at
tt. A schematic loop simulates the design at every corner, with the wiring it knows of, and
corrects it until the simulated figures keep the spec file's margins. A layout pass then draws
and extracts the design, judges the extracted netlist at every corner, and, where it misses,
reads the wiring back and runs the schematic loop again on it, until the margins hold after
extraction.

Run ``make size`` (or ``make size ccc_lna`` to also build the views). ``make size`` took 308 s
on 2 cores for the design below (Result).

gm/ID tables
------------

``violet-match tables`` (or the sizing itself, when a table is missing) sweeps an
sg13_lv_nmos of four 5 um fingers (w=20u ng=4) and one of eight at each corner's process and
temperature and writes ``build/gmid/CORNER.npz``. The axes are L (0.13, 0.18, 0.26 and 0.5 um),
V_GS (0.20 to 1.00 V), V_DS (0.05 to 1.35 V) and V_SB (0 to 0.3 V). The tables hold I_D/W,
g_m/I_D, g_mb/I_D, g_ds/I_D and f_T of the four-finger device from the PSP operating-point
variables of a dc sweep, and gamma/alpha = S_id / (4 k T g_m) from a .noise run at 2.44 GHz.

C_gs, C_gd, C_db and C_sb (overlap and junction parts included) are not proportional to the
width of an ng-finger device, because the kit's card gives the outer fringe once per device
(cfrw / ng, doc/extraction.rst) and its wrapper draws the end diffusions once. Each is stored as
a slope per metre of width, from the difference of the two devices, and a part per device, so a
pair of 24 fingers gets 24 fingers' slope and one fixed part. At the pair's bias at tt this
gives C_gs = 65.3 fF, C_gd = 43.4 fF and C_sb = 29.5 fF, where six times the four-finger
device gave 70.3, 48.4 and 38.3 fF (``Table.capacitance`` at the operating point that
``pair_device`` gives for the 24-finger design file of efd8b8b, V_GS 0.425 V and V_DS 1.196 V, on the tt table
built at b04b969, whose table code is that of efd8b8b). ``tests/test_gmid.py`` holds the 24-finger values to 1% of
a direct .op of w=120u ng=24. Lookups between grid points are cubic splines (I_D, g_ds
and f_T in log). A point outside the grid, or a length that is not on the L axis, is an
error rather than an extrapolation.

Equations
---------

We use the thesis's equations with our table values. For each input device at its
operating point:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Expression
   * - boost
     - A = (C_c - C_gs - A_v C_gd) / (C_c + C_gs + C_gd)
   * - transconductance
     - G_m,eff = (1 + A) g_m + g_mb (eq. 5.9)
   * - input admittance
     - Y_in = (1 + G_m,eff r_ds) / (r_ds + Z_L) + j w C_in + Y_Ls (eq. 3.1)
   * - source node capacitance
     - C_in = C_pad + C_sb + (1 + A) C_gs + (1 - A) C_c
   * - voltage gain
     - A_v = Z_L (1 + G_m,eff r_ds) / (r_ds + Z_L) (eq. A-27)
   * - noise factor
     - eq. 2.38 without its load term, with G_m,eff where the source sees the stage and g_m
       in the channel noise (eq. 5.8), plus the source spiral's loss and the tank's loss
       at the drain
   * - S11
     - (Z_in - R_s) / (Z_in + R_s), one side of the differential pair

Z_L is one side's drain load: the L_d spiral from ``passives.py`` at the corner's sheet
resistance and temperature, twice C_t and half the mixer load at the tank node, reached over
the drain route's series inductance, with the device's C_db and C_gd at the drain. The gain
is read at the tank node. The source route's inductance lies between the device and the pad.
Y_Ls is the L_s spiral, with its substrate branches. Every noise term of the device and the
spirals is scaled by T/290 against the 290 K source (review finding 3).

Three departures from the thesis need a word.

* Eq. 5.10 writes A = C_c / (C_c + C_gs), which neglects the gate's coupling to its own
  source and to its drain. We solve the gate node with both. In the design of 7630388, where
  this passage was written, the drain swung 7.0 times the source at 2.44 GHz, so with C_c = 2.76 pF, C_gs = 60 fF and
  C_gd = 40 fF the gate node gives A = 0.845, where eq. 5.10 gives 0.979.
* The bulk sits at vss while the source moves, so g_mb adds to G_m,eff.
* Eq. 2.38 writes the tank loss as a voltage in series with the load and counts the current
  it drives through the stage, so its term vanishes as r_ds grows. A tank's loss is a noise
  current at the drain, which reaches the output through the drain impedance whatever r_ds
  is. We take that instead (``load_noise``), which is 4 G_loss R_s for a matched stage with
  unbounded r_ds. Without it the prediction for the design sized in commit 2cf60b7 was 0.4 to
  1.3 dB below the noise bench, and with it the two agree within 0.13 dB.

``tests/test_sizing.py`` holds these against hand calculations, and one common-gate stage
with ideal passives against a .noise run at ss_hot, with a noiseless and with a noisy load
(0.3 dB allowed).

First design
------------

The reference fixes the pair's gate voltage (see Bias), so the first design has one V_GS.
At tt the sizing tries eight L_d values from 2 to 7 nH, each as the best-Q inductor2
geometry. For each it finds the width at which the channel's input conductance is 1/R_s,
sizes C_c for A = 0.85 and C_t for resonance at 2.44 GHz, and keeps the candidate with the
least current whose predicted gain and NF lie 1 dB and 0.5 dB inside the margins. L_s is
then the spiral that resonates C_in.

The equations have no term for S12, and at the first design's width they ask for more current
than the benches need for the match, so the first design is too wide (32 fingers where the
sizing ends at 24 to 26), and the schematic loop narrows it.

Bias
----

The reference is one finger of 5 um by 0.13 um, drawn as each pair finger is, and placed
between the two halves of the pair on their centroid, with a dummy finger on either side. It
is diode-connected, so its drain sits at V_GS while the pair's drains sit at vdd, and at
L = 0.13 um the pair carries about twice the width ratio's current. The sizing predicts that
current from the tables. The reference's V_GS carries ibias at V_DS = V_GS, and the pair at
that gate voltage sees V_DS = vdd less the drops across L_d and L_s, with its source raised
by its own current through the DC resistance of L_s (2.7 mV at tt in the committed design). Since the pair and the
reference are made of the same finger, the tables hold both as drawn, and the prediction lies
1.0% to 3.1% above the .op of the block at every corner for the committed design
(``predicted_pair_current_ua`` against ``pair_current_ua`` in the design file). The current is
then set by the finger count alone, about 19 uA a finger at tt.

A reference whose drain is raised to the pair's drain voltage would bring the ratio near
one. With only NMOS devices and the current fed into ibias from vdd, a cascode would need its
gate above vdd, and a source follower from the reference's drain to its gate holds the drain
at two V_GS, not at vdd. We drew the follower (a unit reference, a unit follower and a unit
sink, with 40 pair fingers) and ran it on its own with ngspice against the diode reference.
It brought the ratio at tt from 2.07 to 1.32, but its drain falls by two V_GS with
temperature and process, so the pair current spread wider over the corners: 446 to 628 uA
against 437 to 544 uA over 1.08 to 1.32 V and -40 to 85 C. The diode stays. The pair current
follows vdd through the pair's own output conductance, which no reference of this kind
removes:

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - Pair (uA)
     - Over the width ratio's current
   * - tt
     - 1.08
     - 427.0
     - 1.78
   * - tt
     - 1.20
     - 458.8
     - 1.91
   * - tt
     - 1.32
     - 489.7
     - 2.04
   * - ff_hot
     - 1.08
     - 509.7
     - 1.93
   * - ff_hot
     - 1.20
     - 545.6
     - 2.07
   * - ff_hot
     - 1.32
     - 580.2
     - 2.20

These are .op runs of the schematic of the design of ae2004c, at ae2004c (``BIAS_DECK`` of
violet_match/topologies/ccc_cg.py with the corner's vdd replaced).

Wiring
------

The floorplan records every RF route it draws (``Floor.route`` in
violet_match/layout/ccc_lna.py), each leg pointing from the device to the far end. Before any
layout of a design is extracted, the sizing runs the floorplan once with klayout and takes each
routed net's series inductance from ``routes.half_circuit_inductance``, the straight-bar
formula that the extraction also uses (doc/extraction.rst), with the partner net carrying the
opposite current. That estimate has no capacitance and no resistance.

Once a layout is extracted, ``read_back`` takes from the extraction (``Extraction.wiring``)
what the wiring adds to each of outp, outn, inp and inn:

* ``c_ground_ff``: the capacitance of every piece of the net to the substrate, the supplies
  and every net that is not routed;
* ``c_to_ff``: its capacitance to each other routed net (the partner's coupling counts twice
  in the equations, since the partner swings the other way);
* ``r_ohm``: the route's series resistance by layer and via, at the typical sheet, from a
  1 A solve between the route's ends (the spiral pins and the transistor pins), so that the
  thick metals follow the corner's sheet and every layer its temperature coefficient as the
  extracted netlist writes them;
* ``l_nh``: the route's series inductance with the partner's route carrying the opposite
  current, half the loop inductance from the extraction's inductors and their K lines.

The spirals' own oxide and substrate capacitors, which the extracted netlist writes beside
each spiral, are of kind "spiral" and are left out, because the spiral model in the sizing's
netlist already holds them (design review, Layout passes, case 4). A layout of one spiral and
no wiring reads 0.85 fF on each of its nets, not zero: the kit's PCell draws a 9 um by 1 um
TopMetal1 lead stub outside its IND marker on each pin, and that stub is wire that the spiral
model does not hold (``tests/test_layout_loop.py``, where 0.85 fF is also the stub's area and
fringe by hand).

The sizing's own netlist moves each routed net's device pins to NET_route, which reaches the
net through the route's resistors and inductor, and puts half of each capacitance at either
end. These ideal elements stand for the drawn wiring in the sizing's own runs only; the
signed-off netlists take it from the extraction. The equations see the same parasitics
(``equation_route``): each route's resistance and inductance in series between the device and
the tank or the pad, and the wiring's shunt capacitance at the tank node and the input pin. The
noise factor leaves the routes' own thermal noise out.

Schematic loop
--------------

Each iteration simulates the design with the op, sp and noise testbenches at all seven
corners, and op in 30 fixed-seed mismatch samples at tt, ff_cold, ff_hot and ff_hot_wcs, with the spiral model and
the wiring of the pass (the floorplan's route inductance in the first pass, the read-back in
later ones). It also reruns the sp bench at every corner with a sweep from 1.8 to
3.2 GHz for the frequency of the gain peak (``benches/gain_peak.py``). Every run starts from
gmin stepping (``.option noopiter``), as signoff's runs do: without it the sp run of one
extracted layout settled on a false operating point at ss_hot and ss_hot_bcs, and its gain
peaked at the sweep's edge. A figure misses its goal if it lies inside the margin:

.. list-table::
   :header-rows: 1

   * - Figure
     - Goal
     - Correction on a miss
   * - S11
     - at most -13 dB
     - fingers scaled by the input conductance's shortfall
   * - gain
     - at least 14 dB
     - larger L_d, C_t retuned
   * - NF
     - at most 4 dB
     - more fingers
   * - S12
     - at most -28 dB
     - fewer fingers, once match, noise and gain hold
   * - supply current
     - at most 1.35 mA
     - fewer fingers
   * - supply current, 30 samples
     - at most 1.5 mA, in every sample and as mean plus three sigma
     - fewer fingers
   * - gain peak at tt
     - within 20 MHz of 2.44 GHz
     - C_t retuned

C_c follows the finger count, so the boost stays. The count moves by one finger at least and
by 15% at most in one step, because it moves match, gain and current together and a larger
step overshot. A cut wins over a rise when both are asked for. Every iteration also retunes
L_s to cancel the input susceptance at 2.44 GHz at tt, and C_t so that each side's tank
capacitance scales by (f_peak / 2.44 GHz)^2. A step stays inside what the kit's PCell and
the floorplan draw: a spiral comes from ``choose_spiral``, which searches inductor2 geometries
on the PCell's grid no wider than 250 um, and where no geometry gives the inductance asked
for, the spiral stays as it is; C_c and C_t stay between 2 um and 60 um square, and where
C_c would outgrow 60 um the finger count stops at the count whose C_c still fits. The loop
stops when nothing misses, or after eight iterations (``MAX_ITERATIONS``), and hands the
iteration with the smallest total shortfall to the layout pass, converged or not.

The S12 margin is 3 dB. The extraction moved S12 by 0.2 dB or less at every corner (``signoff
sim`` at 95c19ac), and with 5 dB the loop swung between a finger count that missed S12 and one
that missed gain and S11 at the crossings.

Layout passes
-------------

Each layout pass (at most four, ``LAYOUT_PASSES``) runs the schematic loop, draws the layout
of its design with the floorplan, extracts it with our extraction, writes the extracted
netlist with its route inductors shorted, as signoff's pex takes it, and simulates that
netlist as the schematic loop simulates its own: op, sp, noise and the gain peak at every
corner, and the supply current in the 30 mismatch samples. Convergence and misses are judged
on these extracted figures alone. A pass that misses reads the wiring back, simulates the
same design on its own netlist with that wiring, and hands the next pass the extracted
figures less those (the offsets, per corner and figure, the peak frequency and each input's
admittance at the centre included). The next pass's schematic loop starts from the design of
the pass before, and adds the offsets to every figure it judges, so that it corrects on what
the layout will give. Each pass writes ``passN.json`` in the run folder with its design, its
parasitics and offsets, its extracted figures, its misses and its read-back, so a run can be
followed.

The pass with the least shortfall after extraction is kept. If it misses a row of the
specification itself (not a margin), the sizing ends with one line that names the row, its
figure and corner, and writes no design file, for example ``size: ccc_lna cannot be met, gain:
11.552 dB at ss_hot after extraction, against at least 12 dB, the best of 4 layout passes; no
design file written``. A current budget below what the match needs by the equations ends the
same way before any simulation (``tests/test_layout_loop.py``).

The design file records, for every corner, the predicted, schematic and extracted figures of
gain, S11, NF, S12 and supply current and the gain peak, and on the extracted netlist the
supply current under mismatch; the parasitics and offsets that the kept pass used, each with
its unit in its key; the read-back of its own layout; and the passes that each loop took with
their caps.

``make size`` starts from the equations. ``make sized``, which CI runs for signoff's
[[rebuilt]] check, starts from the parasitics and offsets recorded in the committed design
file (``violet-match size --start designs/ccc_lna.json``), so that a converged design costs one
layout pass; the committed file is the output of such a run, so that run writes it again.

Result
------

``make size`` at 2ec4232 converged after three layout passes of at most four, with schematic
loops of 5, 4 and 2 iterations of at most eight. In a clean clone of 2ec4232 it took 308 s on 2
cores (``taskset -c 0,1``), and wrote the same file as the run on the working tree before that
commit, which took 289 s with the host otherwise idle. The first pass's extracted layout missed seven goals: the gain peak
at tt lay at 2.274 GHz, 166 MHz below the centre, and the gain at ss_hot read 11.55 dB. The
committed design file is the output of ``make sized`` started from that run's record: one
layout pass, a schematic loop of 5 iterations, 109 s on 2 cores, and the same file again when
started from itself. It has 26 fingers of 5 um, C_c 46.925 um square, C_t 8.485 um square, L_s 5
turns (w 7.5 um, d 117.9 um), L_d 5 turns (w 9.0 um, d 139.08 um) and a reference of one 5 um
finger.

Each cell gives the predicted, the schematic and the extracted figure (the schematic and the
extracted for S12 and the peak), from ``designs/ccc_lna.json``. The schematic column is the
design without any wiring, as ``signoff sim --schematic`` runs it; the sizing tuned the tank
with the wiring in, so on the schematic the gain peaks 145 to 267 MHz above the centre of the band. The
extracted column is our extraction's netlist with its route inductors shorted, as signoff
judges it.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_DD (mA)
     - S11 (dB)
     - Gain (dB)
     - NF (dB)
     - S12 (dB)
     - Peak (GHz)
   * - tt
     - 1.000 / 0.981 / 0.964
     - -18.41 / -16.81 / -20.42
     - 18.01 / 16.26 / 17.36
     - 2.47 / 2.52 / 2.90
     - -28.81 / -32.32
     - 2.645 / 2.435
   * - ss_hot
     - 0.809 / 0.797 / 0.785
     - -16.35 / -14.42 / -17.18
     - 15.27 / 14.62 / 14.60
     - 3.37 / 3.52 / 3.97
     - -28.55 / -32.38
     - 2.594 / 2.396
   * - ff_cold
     - 1.167 / 1.145 / 1.124
     - -18.12 / -19.46 / -23.23
     - 19.81 / 17.33 / 19.32
     - 1.79 / 1.75 / 2.03
     - -29.10 / -32.30
     - 2.699 / 2.476
   * - ff_hot
     - 1.271 / 1.234 / 1.209
     - -20.79 / -18.96 / -22.35
     - 18.39 / 16.25 / 17.73
     - 2.67 / 2.72 / 3.19
     - -29.08 / -32.56
     - 2.707 / 2.481
   * - ss_hot_bcs
     - 0.809 / 0.797 / 0.785
     - -15.78 / -13.81 / -15.70
     - 15.36 / 13.56 / 14.74
     - 3.41 / 3.54 / 3.99
     - -28.52 / -32.24
     - 2.699 / 2.479
   * - ff_hot_wcs
     - 1.226 / 1.203 / 1.178
     - -22.34 / -22.02 / -29.17
     - 17.53 / 16.72 / 16.75
     - 2.85 / 2.97 / 3.44
     - -29.30 / -32.99
     - 2.606 / 2.403
   * - ss_cold
     - 0.746 / 0.738 / 0.728
     - -16.24 / -14.51 / -18.35
     - 17.21 / 16.39 / 16.68
     - 2.18 / 2.22 / 2.50
     - -28.52 / -32.09
     - 2.585 / 2.390

On the extracted netlist every goal holds at every corner, with the least gain 14.60 dB at
ss_hot against the goal of 14 dB and the limit of 12 dB. Under mismatch the largest supply
current of 30 samples is 1.380 mA at ff_hot, and the mean plus three sigma 1.448 mA there
(limit 1.5 mA). The prediction, which carries the read-back wiring (``equation_route``), lies
0.49 to 0.77 dB above the extracted gain and 0.24 to 0.60 dB below the extracted NF at every
corner; S11 lies within 2.1 dB except at ff_cold and ff_hot_wcs (5.1 and 6.8 dB), where it is
far below its limit. The read-back of the committed layout gives outp 78.6 fF to ground and
14.2 fF to inp, 2.06 ohm of series resistance (1.37 of it on TopMetal2) and 0.295 nH, and inp
49.9 fF, 14.2 fF, 2.09 ohm and 0.028 nH.

Starts moved 20% up and down
----------------------------

``violet-match size --move FINGERS CURRENT`` starts the first schematic loop from the
equations' first design with its finger count scaled by FINGERS (C_c with it) and its pair
current per finger by CURRENT, through a reference of 1/CURRENT of its width, since the
reference sets the current per finger and the loop never sizes it. Each start below ran once,
one core each (``taskset -c 4`` to ``7``, side by side), on the working tree that became
2ec4232 before the clamps of C_c, C_t and the spirals were added to the loop's steps, which
none of these runs reached. Every start converged after extraction:

.. list-table::
   :header-rows: 1

   * - Start
     - Layout passes
     - Schematic loops
     - Fingers
     - Reference (um)
     - C_c, C_t (um)
     - L_d (w, d, turns)
     - Least extracted gain (dB)
   * - none (32 fingers), ``make size``
     - 3 of 4
     - 5, 4, 2 of 8
     - 24
     - 5.0
     - 45.05, 4.405
     - 8.0, 127.07, 6
     - 15.20 at ss_hot_bcs
   * - fingers x 1.2 (38)
     - 3 of 4
     - 6, 4, 2 of 8
     - 24
     - 5.0
     - 45.055, 3.76
     - 8.0, 130.93, 6
     - 15.31 at ss_hot_bcs
   * - fingers x 0.8 (26)
     - 3 of 4
     - 4, 3, 2 of 8
     - 24
     - 5.0
     - 45.055, 3.295
     - 7.5, 134.32, 6
     - 15.19 at ss_hot_bcs
   * - current x 1.2
     - 3 of 4
     - 6, 3, 2 of 8
     - 21
     - 4.165
     - 42.135, 4.015
     - 7.5, 133.95, 6
     - 15.23 at ss_hot_bcs
   * - current x 0.8
     - 3 of 4
     - 8, 3, 2 of 8
     - 32
     - 6.25
     - 52.03, 2.225
     - 8.0, 131.71, 6
     - 16.01 at ss_hot_bcs

The start with 20% less current per finger did not converge in its first schematic loop: it
swung between counts that missed S11 at ss_hot_bcs and counts that missed S12 at the slow
corners, stopped at the cap of eight, and handed its best iteration (28 fingers, four misses,
none by more than 0.2 dB) to the layout pass, which then converged in three passes. That loop
has no room below its cap. It is the one start here that exercised the hand-over of an
unconverged schematic loop.

