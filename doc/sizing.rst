Sizing of ccc_lna
=================

``violet-match size specs/ccc_lna.toml`` writes ``designs/ccc_lna.json``, from which
``make ccc_lna`` draws the schematic, the netlist and the layout. The spec file holds the
design conditions (band, 50 ohm per input, supply, current budget, mixer load, pad, ibias
and the sizing margins) and names the locked limits file, whose rows are the targets. The
sizing has three steps: equations on our gm/ID tables give a first design at tt, the bias
is taken from an .op of the whole block, and the design is then simulated at every corner
and corrected until the simulated figures keep the spec file's margins.

Run ``make size`` (or ``make size ccc_lna`` to also build the views). ``make size`` at commit
3682b79 took 43 s on 8 cores, most of it in the correction loop.

gm/ID tables
------------

``violet-match tables`` (or the sizing itself, when a table is missing) sweeps one
sg13_lv_nmos of four 5 um fingers at each corner's process and temperature and writes
``build/gmid/CORNER.npz``. The axes are L (0.13, 0.18, 0.26 and 0.5 um), V_GS (0.20 to
1.00 V), V_DS (0.05 to 1.35 V) and V_SB (0 to 0.3 V). The tables hold I_D/W, g_m/I_D,
g_mb/I_D, g_ds/I_D, C_gs/W, C_gd/W, C_db/W, C_sb/W (overlap and junction parts included) and
f_T from the PSP operating-point variables of a dc sweep, and gamma/alpha = S_id / (4 k T g_m)
from a .noise run at 2.44 GHz. Lookups between grid points are cubic splines (I_D, g_ds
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
resistance and temperature, twice C_t, half the mixer load and the device's C_db and C_gd.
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

At tt the sizing tries eight L_d values from 2 to 7 nH, each as the best-Q inductor2
geometry, and V_GS from 0.40 to 0.70 V. For each pair it finds the width at which the
channel's input conductance is 1/R_s, sizes C_c for A = 0.85 and C_t for resonance at
2.44 GHz, and keeps the candidate with the least current whose predicted gain and NF lie
1 dB and 0.5 dB inside the margins. L_s is then the spiral that resonates C_in.

The equations have no term for S12, so the first design is too wide, and the correction
loop narrows it.

Bias
----

The pair current is never taken from the width ratio. The reference width is solved by
bisection on .op runs of the whole block at tt (review finding 1), and the current at each
corner is read from an .op of the block at that corner. At L = 0.13 um the pair then
carries 1.94 times the width ratio's current at tt.

Correction loop
---------------

Each iteration simulates the design with the op, sp and noise testbenches at all four
corners, and op in 30 fixed-seed mismatch samples at tt and ff_hot, with the spiral model.
A figure misses its goal if it lies inside the margin:

.. list-table::
   :header-rows: 1

   * - Figure
     - Goal
     - Correction on a miss
   * - S11
     - at most -13 dB
     - pair current scaled by the input conductance's shortfall
   * - gain
     - at least 14 dB
     - larger L_d, C_t retuned
   * - NF
     - at most 4 dB
     - more pair current
   * - S12
     - at most -30 dB
     - fewer fingers, C_c scaled with them
   * - supply current
     - at most 1.35 mA
     - less pair current
   * - supply current, 30 samples
     - at most 1.5 mA
     - less pair current

Every iteration also retunes L_s and C_t to cancel the input and output susceptance at
2.44 GHz at tt. A cut in current wins over a rise when both are asked for. The loop stops
when nothing misses, or after eight iterations, and writes the iteration with the smallest
total shortfall with its misses. Each change needs a new reference width, so every
iteration starts with the bias solve.

No routing estimate is used yet. The drain routes are about 540 um of TopMetal2 per side,
which issue 10 adds to the extraction and to the sizing.

Result
------

The table comes from ``make size`` at commit 3682b79, with the spiral model of
doc/inductor_model.rst, and is the ``simulated`` and ``predicted`` part of
``designs/ccc_lna.json``. The loop converged in its sixth iteration, at
20 fingers of 5 um, C_c 42.895 um square, C_t 10.53 um square,
L_s 5 turns (w 8.5 um, d 131.48 um), L_d 5 turns (w 8.5 um, d 132.23 um) and a 4.16 um
reference. Predicted values are in parentheses.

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
     - K
   * - tt
     - 467.1
     - 0.944
     - 1.180
     - -15.52 (-16.18)
     - 16.55 (16.58)
     - 2.77 (2.75)
     - -30.13
     - 1.593
   * - ss_hot
     - 382.9
     - 0.775
     -
     - -14.05 (-13.94)
     - 14.40 (14.28)
     - 3.80 (3.69)
     - -30.01
     - 1.618
   * - ff_cold
     - 538.6
     - 1.088
     -
     - -16.76 (-18.30)
     - 17.77 (17.79)
     - 1.96 (2.00)
     - -30.34
     - 1.588
   * - ff_hot
     - 581.7
     - 1.174
     - 1.427
     - -16.78 (-18.78)
     - 16.46 (16.49)
     - 2.97 (2.95)
     - -30.30
     - 1.623

These are schematic figures. The spec rows are judged on the extracted netlist, whose
figures README.md gives.
