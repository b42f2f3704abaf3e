Sizing of ccc_lna
=================

``violet-match size specs/ccc_lna.toml`` writes ``designs/ccc_lna.json``, from which
``make ccc_lna`` draws the schematic, the netlist and the layout. The spec file holds the
design conditions (band, 50 ohm per input, supply, current budget, mixer load, pad, ibias
and the sizing margins) and names the locked limits file, whose rows are the targets. The
corners are the seven of the limits file, the crossings ss_hot_bcs, ff_hot_wcs and ss_cold
among them. The sizing has two steps: equations on our gm/ID tables give a
first design at tt, and the design is then simulated at every corner, with the series
inductance of its drawn routes, and corrected until the simulated figures keep the spec
file's margins.

Run ``make size`` (or ``make size ccc_lna`` to also build the views). ``make size`` took 57 s
on 2 cores (``taskset -c 6,7``, on the tree of ae2004c) for the design below, most of it in the
correction loop.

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
``pair_device`` gives for designs/ccc_lna.json, V_GS 0.425 V and V_DS 1.196 V, on the tt table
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
  source and to its drain. We solve the gate node with both. In the design below the
  drain swings 7.0 times the source at 2.44 GHz, so with C_c = 2.76 pF, C_gs = 60 fF and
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
than the benches need for the match, so the first design is too wide (32 fingers for the
design below), and the correction loop narrows it.

Bias
----

The reference is one finger of 5 um by 0.13 um, drawn as each pair finger is, and placed
between the two halves of the pair on their centroid, with a dummy finger on either side. It
is diode-connected, so its drain sits at V_GS while the pair's drains sit at vdd, and at
L = 0.13 um the pair carries about twice the width ratio's current. The sizing predicts that
current from the tables. The reference's V_GS carries ibias at V_DS = V_GS, and the pair at
that gate voltage sees V_DS = vdd less the drops across L_d and L_s, with its source raised
by its own current through the DC resistance of L_s (2.6 mV at tt). Since the pair and the
reference are made of the same finger, the tables hold both as drawn, and the prediction lies
1.3% to 2.6% above the .op of the block at every corner (``predicted_pair_current_ua``
against ``pair_current_ua`` in the design file). The current is then set by the finger count
alone, about 19 uA a finger at tt.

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

These are .op runs of the schematic of the design below, at ae2004c (``BIAS_DECK`` of
violet_match/topologies/ccc_cg.py with the corner's vdd replaced).

Routing estimate
----------------

The floorplan records every RF route it draws (``Floor.route`` in
violet_match/layout/ccc_lna.py), each leg pointing from the device to the far end. For each
design the sizing runs the floorplan once with klayout and takes each routed net's series
inductance from ``routes.half_circuit_inductance``, the straight-bar formula that the
extraction also uses (doc/extraction.rst), with the partner net carrying the opposite
current. For the design below the drain routes give 0.298 nH and the source routes
0.081 nH per side (``routes_nh`` in the design file). The sizing's own netlist puts them in
series between each pair device and its tank or pad, as ideal inductors. They never reach a
signed-off netlist, whose routes come from the extraction.

Correction loop
---------------

Each iteration simulates the design with the op, sp and noise testbenches at all seven
corners, and op in 30 fixed-seed mismatch samples at tt, ff_cold, ff_hot and ff_hot_wcs, with the spiral model and
the route inductance. It also reruns the sp bench at every corner with a sweep from 1.8 to
3.2 GHz for the frequency of the gain peak (``benches/gain_peak.py``). A figure misses its
goal if it lies inside the margin:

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
capacitance scales by (f_peak / 2.44 GHz)^2. The loop stops when nothing misses, or after
eight iterations, and writes the iteration with the smallest total shortfall with its misses.

The S12 margin is 3 dB. The extraction moved S12 by 0.2 dB or less at every corner (``signoff
sim`` at 95c19ac), and with 5 dB the loop swung between a finger count that missed S12 and one
that missed gain and S11 at the crossings.

Result
------

The table comes from ``make size`` at efd8b8b with the spiral model of doc/inductor_model.rst, and is
the ``simulated`` and ``predicted`` part of ``designs/ccc_lna.json``. The loop converged in
its fifth iteration, at 24 fingers of 5 um, C_c 45.05 um square, C_t 10.405 um square,
L_s 4 turns (w 8.5 um, d 166.93 um), L_d 5 turns (w 9.0 um, d 137.85 um) and a reference of
one 5 um finger. These runs include the route inductance, so they differ a little from
``signoff sim --schematic``, which README.md gives. Predicted values are in parentheses.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair (uA)
     - I_DD (mA)
     - I_DD, worst of 30 (mA)
     - S11 (dB)
     - Gain (dB)
     - NF (dB)
     - S12 (dB)
     - Peak (GHz)
   * - tt
     - 456.3
     - 0.923
     - 1.152
     - -18.66 (-19.09)
     - 17.50 (17.43)
     - 2.65 (2.59)
     - -29.16
     - 2.437
   * - ss_hot
     - 371.0
     - 0.751
     -
     - -16.49 (-15.30)
     - 14.52 (14.44)
     - 3.69 (3.52)
     - -28.95
     - 2.379
   * - ff_cold
     - 530.7
     - 1.073
     - 1.342
     - -19.18 (-21.64)
     - 19.21 (19.18)
     - 1.85 (1.88)
     - -29.41
     - 2.500
   * - ff_hot
     - 576.7
     - 1.164
     - 1.411
     - -19.00 (-22.59)
     - 17.75 (17.80)
     - 2.85 (2.78)
     - -29.40
     - 2.506
   * - ss_hot_bcs
     - 371.0
     - 0.751
     -
     - -13.76 (-14.74)
     - 14.76 (14.77)
     - 3.71 (3.57)
     - -28.89
     - 2.501
   * - ff_hot_wcs
     - 564.2
     - 1.139
     - 1.377
     - -28.76 (-25.52)
     - 16.83 (16.75)
     - 3.09 (2.97)
     - -29.65
     - 2.388
   * - ss_cold
     - 341.0
     - 0.691
     -
     - -18.35 (-16.32)
     - 16.43 (16.28)
     - 2.35 (2.30)
     - -28.90
     - 2.371

For the final design the prediction lies within 0.15 dB of the simulated gain and 0.17 dB of
the NF at every corner, and within 3.6 dB of S11, which is steep near its least value. Before
the tables held a part per device (issue 32) the gain was within 0.33 dB. Mean plus three sigma
of the 30 supply-current samples is 1.189 mA at tt, 1.385 mA at ff_cold, 1.453 mA at ff_hot
and 1.418 mA at ff_hot_wcs. The gain peak lies 61 MHz below the centre at ss_hot, 69 MHz below
it at ss_cold and 52 MHz below it at ff_hot_wcs (worst-case capacitors), and 60 to 66 MHz above
it at ff_cold, ff_hot and ss_hot_bcs (best-case capacitors), so the band edge away from the
peak sets each corner's least gain.

These are schematic figures. The spec rows are judged on the extracted netlist, whose
figures README.md gives.
