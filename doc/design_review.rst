Design review
=============

The plan was read by three reviewers who had no part in it, before any design
work began. They worked concrete cases through it, several with short ngspice
runs on the kit's models, and reported nine faults they could show. We fixed the
plan before the first cut. A second review of the plan and the specification
later found three more cases by reading alone, with nothing simulated. The tables
give each case, what we did about it and the test or run that covers it. Where
that test or run does not exist yet, the step that will bring it is named. A later round of
the plan, read by hand calculation when the sizing was made to close on the layout, gave four
more cases, which Layout passes holds.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1\. M_ref sits at V_GS while the pair's drains sit at vdd, so at
       L = 0.13 um the pair carries more than the width ratio's current. The
       review gave 1.58 to 1.78 times. Our .op runs of the design at 95c19ac
       read 1.81 to 2.07 times at tt over 1.08 to 1.32 V and 1.94 to 2.20
       times at ff_hot. The worst supply current (ff, 85 C, 1.32 V) was in no
       corner.
     - high
     - ff_hot is a locked CI corner. The reference is one finger drawn as the
       pair's fingers are, between the two halves of the pair with a dummy on
       each side, so the tables predict the ratio with V_DS and V_SB. The
       ratio itself stays (1.78 to 2.04 at tt and 1.93 to 2.20 at ff_hot for
       the design now), because a reference with its drain at vdd needs a
       device this NMOS block does not have (doc/sizing.rst, Bias).
     - op.idd_ma at all six CI corners after extraction in every signoff run,
       and tests/test_op_corners.py (ff_hot highest). tests/test_sizing.py
       holds the tables' pair current within 5% of the op bench at every
       corner (1.3% to 2.6% high for the design now).
   * - 2\. ngspice 45 reads ``temp=`` on a resistor as an offset from TNOM, so
       the 50 ohm source is at 317 K at every corner and NF is 0.15 to 0.26 dB
       off at the limit.
     - high
     - The source resistors and the mixer load are ``noisy=0``, and the
       control script of xschem/tb_noise.sch adds the source noise at 290 K
       analytically.
     - tests/test_noise_bench.py: a lone 50 ohm resistor written as the bench
       writes it reads 290 K at all four corners (and ``temp=16.85`` reads
       317 K, asserted so the trap stays visible), and a matched 6.02 dB pad
       reads F = 1 + 3 T / 290 within 0.05 dB at 16.85 C, 27 C and 85 C, and
       its own loss only at 16.85 C. At ss_hot the LNA's NF at 2.44 GHz is
       read a second way, with the source noise at 290 K present in the
       circuit and divided by the .ac gain, and agrees with the bench within
       0.02 dB (3.7560 dB both, on the schematic).
   * - 3\. The sizing's noise factor assumes device and source at one
       temperature. At ss_hot a predicted 4.0 dB is really 4.57 dB.
     - medium
     - Every device and loss noise term is scaled by T/290 in the sizing and
       in the prediction.
     - tests/test_sizing.py: the T/290 scaling by hand, and one common-gate
       stage with ideal passives against .noise at ss_hot within 0.3 dB, with
       a noiseless and a noisy load.
   * - 4\. The NF and gain margins equal the prediction misses we accept, so a
       design predicted at 4.0 dB can land at 5.0 dB at ss_hot before routing.
     - medium
     - The design is simulated at every CI corner with the spiral model and a
       routing estimate, and corrected for at most eight iterations.
     - tests/test_sizing.py reads designs/ccc_lna.json and holds every binding
       figure inside its margin at every corner, and re-simulates tt to show
       the figures belong to the devices in the file. The routes' series
       inductance from the floorplan is in the loop. Their capacitance is
       not, and the spec rows after extraction show it (Extraction, case 4).
   * - 5\. A fixed 11 mohm/sq with no temperature coefficient leaves the spiral's
       R 22% low at 85 C and the gain 0.8 dB high. Schematic and extraction
       share the model, so signoff cannot see it.
     - medium
     - The corners carry rsh_tm1 and rsh_tm2, applied with 3700 ppm/K
       (TopMetal1) and 3800 ppm/K (TopMetal2).
     - tests/test_passives.py holds R at 85 C to 1.2204 times R at 27 C within
       1% in models/inductor2.lib and in passives.py. The extracted thick-metal
       wires carry the same corners and coefficients, and gain at ss_hot is
       judged after extraction in every signoff run.
   * - 6\. Magic counts the spiral metal as wiring (0.5 to 0.9 pF for four
       spirals) while our netlist left the IND marker out, so pex would refuse
       it for holding under half of Magic's capacitance.
     - medium
     - Each spiral's oxide and substrate capacitances are written as explicit
       capacitors, and the spiral is instantiated with its own capacitances
       off (parameter ``caps`` of models/inductor2.lib).
     - signoff's pex check passes with our netlist (1371 fF, of which 901 fF
       belong to the spirals). tests/test_extract_spiral.py holds the spiral's
       Y parameters equal with the capacitances inside and outside the
       model.
   * - 7\. With C_c open the gate follows its source through C_gs, so the input
       conductance falls to about a sixth, not a half. S11 still rises to
       about -1 to -2 dB.
     - low
     - The plan gives the real mechanism. The fault stays locked, failing
       spec:s11, and its patch claims no halving.
     - cc_open in every signoff run. With both C_c left out of schematic and
       layout, v_g/v_s at 2.44 GHz turns from -0.81 to +0.81 and the input
       conductance falls from 16.8 mS to 3.2 mS per side (tt, extracted), a
       fifth. S11 reads -2.2 to -2.8 dB over the corners.
   * - 8\. Each IND marker reaches 30 um past the winding, so four 8 nH spirals
       take 360,000 um2 or more against the 200,000 um2 stretch row.
     - low
     - The estimate is corrected. The area step moves to centre-tapped
       inductor3 pairs placed closer, with their mutual inductance in the
       benches.
     - Area printed in every signoff run as a stretch row.
   * - 9\. The mixer and SKY130 rows keep the first release open until built.
     - low
     - Not changed. The pending list must hold every requirement not built
       yet, and we accept that the first release includes both.
     - The rows stay pending (``mixer:*``, ``sky130:*``) until order of work
       step 11.

Second review
-------------

The second review gave no severities, so the ones below are ours, rated from the
figures each case gives.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1\. Mismatch of the shared M_ref moves both sides together, so balance
       stays clean while supply current, S11 and NF shift. One sigma is about
       9% of the pair current, so roughly one chip in ten exceeds 1.5 mA at
       ff_hot, and no sampled row measured it.
     - high
     - signoff/ccc_lna.toml adds idd_mc (tt, ff_hot), s11_mc (tt, ss_hot,
       ff_hot), gain_mc and nf_mc (tt, ss_hot) at the locked limits with 30
       mismatch samples. The case held on the schematic: with a 3.8 um
       reference, ``signoff sim signoff/ccc_lna.toml op --schematic`` gave
       1.561 mA in one of 30 samples at ff_hot. The first cut uses 4.0 um,
       which meets every sampled row in ``make figures`` with thin margins
       (1.484 mA, 12.89 dB). Sizing the mirror properly is issue 3.
       cascode_lna gets the same rows with its configuration (order of work
       step 7).
     - The four rows in every signoff run after extraction, and on the
       schematic in ``make figures``, which CI does not run. Rows of mean plus
       or less three sigma over the same samples were added for idd at
       ff_hot, gain at ss_hot and ss_hot_bcs, and S11 at ss_hot (Corner
       crossings, case 1).
   * - 2\. The crossings were to run only the shortest bench, op. Passive
       corners and ss at -40 C barely move idd but shift the tanks and the
       cross-coupling, so a miss in S11, gain, NF or S12 there goes unseen.
     - medium
     - ss_hot_bcs and ff_hot_wcs are CI corners of signoff/ccc_lna.toml, so
       every row runs there on the extracted netlist (Corner crossings,
       case 1).
     - Every signoff run. ``crossings:cascode_lna:*`` stays pending until the
       second block has its configuration.
   * - 3\. Balance from the four-port S-parameters puts 50 ohm on each output
       and hides tank imbalance. 10 fF more on one 900 ohm tank gives 7.9
       degrees with the mixer load alone, 0.4 degrees with the ports on.
     - medium
     - The sp bench takes both balance figures from the voltages at outp and
       outn with only the mixer load on the outputs.
     - tests/test_benches.py checks both figures against a known capacitance
       difference between the outputs.

Sizing
------

Writing the sizing equations and comparing them with the testbenches showed two cases in
the thesis's equations, so we rated them ourselves.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1\. Eq. 2.38 writes the tank loss as a voltage in series with the load
       and counts the current it drives, so the load's noise vanishes as r_ds
       grows. A tank's loss is a noise current at the drain, 4 G_loss R_s for a
       matched stage. Without it the predicted NF of the design sized in
       commit 2cf60b7 was 0.4 to 1.3 dB below the noise bench.
     - medium
     - ``load_noise`` in violet_match/topologies/ccc_cg.py replaces the load
       term. Predicted and simulated NF now agree within 0.13 dB at every
       corner (doc/sizing.rst).
     - tests/test_sizing.py: 4 G_loss R_s by hand, and the common-gate stage
       with a noisy load against .noise at ss_hot within 0.3 dB.
   * - 2\. Eq. 5.10's A = C_c / (C_c + C_gs) neglects C_gd, whose drain side
       swings about seven times the source. For the sized design it gives
       A = 0.979 where the gate node gives 0.845.
     - low
     - The sizing solves the gate node with C_gs and C_gd, and G_m,eff adds
       g_mb because the bulk stays at vss.
     - tests/test_sizing.py checks ``boost`` against the gate node's
       equation. The predicted gain is within 0.15 dB of the sp bench at
       every corner (doc/sizing.rst).

Extraction
----------

Running the benches on our extracted netlist (doc/extraction.rst) showed four more cases. The
figures of cases 1 and 2 come from ``signoff sim signoff/ccc_lna.toml BENCH --samples 0`` on
the extraction code before commit 41c7312, which was never committed in that form. Those of
case 4 come from ``make figures`` at e2d0673, and from the sp bench at ss_hot on copies of that
extracted netlist with one group of wiring elements removed.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1\. The first extraction wrote each pair transistor as one device (w=100u
       ng=20) at the nodes of its middle finger, so the gate current of all
       twenty fingers crossed one finger's poly. Gain at ss_hot read 11.10 dB.
     - high
     - Every finger is written as its own device at its own nodes, with the
       source and drain areas klayout measures.
     - tests/test_extract_block.py reads the block's netlist for the design
       file's finger count per pair transistor on distinct gate nodes.
   * - 2\. On the extracted netlist ngspice's first Newton pass settled on a
       false operating point in the noise bench at ss_hot (gates near 1e13 V,
       56 nA of supply current), and NF read 39.4 dB. The op and sp benches at
       the same corner were right.
     - high
     - signoff/ccc_lna.toml gives ngspice ``noopiter``, so every operating
       point starts from gmin stepping. NF at ss_hot then reads 4.24 dB.
     - The nf and nf_mc rows in every signoff run, and op.idd_ma at every
       corner.
   * - 3\. Signoff's pex check reads a resistor's value only as a number, and
       refused ``{rsh_tm1*0.787}``.
     - low
     - Thick-metal wires are written at the typical sheet resistance with
       ``scale={rsh_tm1/0.018}``, which ngspice applies per corner.
     - tests/test_extract.py simulates a TopMetal2 line at tt and ss_hot.
   * - 4\. The layout costs 2.9 dB of gain at ss_hot: 11.31 dB against
       14.25 dB on the schematic. Without the wiring capacitors of outp and
       outn (about 65 fF a side, which pull the tank below the band) gain
       reads 13.14 dB, and without the wire resistance of g1 and g2 (thin
       Metal4 routes and gate poly) 11.54 dB. gain and
       gain_mc miss their 12 dB.
     - high
     - Not fixed yet. The sizing now centres the tank with the routes' series
       inductance in place (Corner crossings, case 4), but not with their
       capacitance, which the extraction alone sees.
     - The gain, gain_mc and gain_3sigma rows, pending with their figures.

Benches
-------

Writing the two-tone and P1dB benches showed six more cases. The design is the one from
``make size`` at 7630388. The two-tone figures come from trial versions of the deck, run
through ``violet_match.ngspice`` or ``signoff sim`` with the settings named in each case, and from
``signoff sim signoff/ccc_lna.toml twotone`` (with and without ``--schematic``) on the deck of
commit 982a292, which ran both levels at all three centres.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1\. The third-order products of this LNA sit 85 to 105 dB below the
       tones in the 3:1 region, on outputs that sit at vdd. With ngspice's
       default tolerances the product at -25 dBm per tone read -59.9 dBc
       where a converged run reads -69.7 dBc (tt, schematic), and with
       reltol=1e-5 the products at -45 dBm read 3 to 9 dB off (ss_hot,
       schematic).
     - high
     - The bench sets reltol=1e-7 and vntol=1e-9, and trtol=700 holds every
       step at 4 ps, because a run of uneven steps reads as
       intermodulation. 4 ps reads the intercept within 0.1 dB and the slope
       within 0.02 of 2.5 ps (tt and ss_hot, schematic), and 5 ps moves the
       slope by 0.1. twotone_post.py voids a run whose products stand less
       than 15 dB above the empty bins 10 and 20 MHz from the centre.
     - tests/test_twotone_bench.py: the empty-bin check just inside and just
       past 15 dB, and the slope check just inside and past both edges of
       3 +/- 0.3.
   * - 2\. At reltol=1e-7 the 1 uF block capacitors let Newton fail at one
       time point (extracted, tt, 2.40 GHz, -35 dBm). The cut step put
       numerical products 4.7 dB below the real ones, and the upper product's
       slope read 2.64.
     - medium
     - tb_twotone has no block capacitors. The inputs sit at 0 V through L_s,
       so the sources need none.
     - The empty-bin check, which reads that run as 4.7 dB.
   * - 3\. Under drive the gate bias settles with a time constant of 86 to
       106 ns. A window that starts 100 ns after the tones
       sees the gain still moving, and at ss_hot on the extracted netlist the
       leakage stood only 12.9 to 16.5 dB below the products. Leakage and
       products both grow as the square of the level in dBc, so a lower level
       does not help.
     - medium
     - The two-tone bench settles for 150 ns. The P1dB bench settles for
       20 ns, which reads P1dB within 0.1 dB of a 300 ns settle (tt and
       ss_hot, schematic).
     - The empty-bin check at every corner in every signoff run.
   * - 4\. The design's third-order products cancel near -25 dBm per tone
       (-69.7 dBc at -25 dBm against -74.7 dBc at -30 dBm, tt, schematic), so
       the 3:1 region lies below about -35 dBm. Between -40 and -30 dBm the
       slope reads 2.76 to 2.94 on the schematic and 2.71 to 2.95 on the
       extracted netlist, at all three centres (2.71 at 2.40 GHz, ss_hot).
     - low
     - The bench checks the slope at 2.44 GHz between -40 and -30 dBm per
       tone, where the products stand clear of the numerical floor, and reads
       the band edges at -30 dBm. Each centre reports the least intercept of
       its products and levels.
     - The slope check in every run.
   * - 5\. In an ngspice 45 B source, ``v^3`` gives ``|v|^3`` for a negative
       ``v``, so a cubic test stage written that way has no odd product and
       no compression.
     - low
     - tests/cases/benches/cubic_stage.spice writes the cube as a product.
     - tests/test_twotone_bench.py and tests/test_p1db_bench.py read the
       cubic stage's intercept and compression point against eq. 2.17.
   * - 6\. The extracted netlist writes each of the 40 pair fingers as its own
       transistor, so a transient step costs about 25 times the schematic's.
       One two-tone corner takes about 7 minutes, and signoff's run of the
       input_w_halved fault re-runs every bench at every corner one after
       another. ``.ci/run`` at e53e843 took 53 minutes on 6 cores, 41 of them
       in the faults check, and was still running after 60 minutes on 2 cores,
       against a budget of 60 minutes on both.
     - medium
     - The locked limits now give input_w_halved ``fails = "spec:s11"``,
       which its S11 of -6.4 to -7.7 dB catches with one sp run per corner,
       and CI no longer runs ``make figures``. ``.ci/run`` at 3755a8a took
       1277 s on 2 cores and 525 s on 6 (doc/benches.rst). The fingers stay
       separate: a trial that merged them five to a device moved gain by
       0.6 dB and S12 by 2.7 dB at ss_hot.
     - The CI time, measured on each change that adds a bench or a corner.

Own checks
----------

A review of the first cut planted mutations and bad inputs in copies of our own checks, and
five got through. None of them changed a circuit, and none of the fixes did. Random fault draws
at review found two more cases in the layout generator, which cases 6 and 7 give.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1\. The current-sheet coefficient raised from 1.07 to 1.17 in both
       models/inductor2.lib and passives.py (L up 9%) passed every test,
       because the two files were only held against each other.
     - high
     - violet_match/spiral_reference.py reads the drawn PCell's tracks from
       its GDS and sums Greenhouse partial inductances along their centre
       lines, with DC R from the squares and vias (doc/inductor_model.rst).
       The model is held to it within 2% in L, over three geometries and a
       grid of 16 that spans the fitted range, and within 10% in DC R.
       Issue 23 found the current-sheet expression 4 to 7% high and
       corrected it (doc/inductor_model.rst).
     - tests/test_spiral_reference.py: the Greenhouse code against Grover's
       formulas within 1%, the model at the three geometries and the grid,
       and tests/cases/mutations/spiral_coefficient_raised.patch applied to
       a copy, which moves the first cut's L_s from -0.3% to +8.9% (as the
       test prints it with ``pytest -s``).
   * - 2\. S12 and S21 swapped in sp_post passed every test, because every
       test network was reciprocal.
     - high
     - A unilateral amplifier (about +15 dB forward, -39.6 dB reverse) is
       kept as tests/cases/benches/sp_post_unilateral.s4p with its
       generator, and turned into the bench's run files in both port orders.
     - tests/test_benches.py: both port orders against the built values,
       and sp_post_s12_swapped.patch applied to a copy, which fails them.
   * - 3\. The wide sweep thinned to its first and last rows still gave a K
       figure, so a dip of K between the rows would go unseen.
     - medium
     - sp_post refuses a wide sweep with a step above the bench's 40 points
       per decade and names the sweep and the step.
     - tests/test_benches.py: the thinned files of the probe
       (tests/cases/benches/sp_post_thinned_*), one point dropped, and the
       bench's own spacing, which passes.
   * - 4\. guard_check on a layout without the pair printed "guard ring not
       checked", which holds the words that the guard_ring_removed fault
       waits for, so a check that never ran could pass for a caught fault.
     - high
     - Every path where the check cannot run prints one line "layout not
       checked" with its reason and exits 2. The fault's words are escaped
       where a file or cell name brings them in.
     - tests/test_guard_check.py: every such path (no pair, no vss label,
       missing, empty and garbled GDS, several top cells, a missing --top
       cell, an extraction error, an unexpected exception) against the
       ``says`` words read from the limits file.
   * - 5\. A non-UTF-8 file given to sp_post gave a traceback.
     - low
     - The run files are read as ASCII, and any other byte is one
       ``sp_post:`` line with the file and line. A Touchstone file that
       cannot be written is one line too, and an Arabic-Indic digit, which
       ``float()`` would have taken, is refused.
     - tests/test_benches.py: six kinds of unreadable input, each one line
       and a non-zero exit.
   * - 6\. With the metal pad that joins the reference device's substrate tie
       to vss left out, the layout passed signoff's drc, lvs and pex and the
       guard check (on a clone of ba63351 with the patch below applied),
       because the kit's deck counts a p+ tap as a tie whether or not
       anything joins it to vss.
     - high
     - rules/latchup.py measures LU.b against the ties that metal joins to
       vss, and rules/wide_space.py the wide-metal spacing rules, both in
       ``make test`` (doc/layout_checks.rst).
     - tests/test_rules_ccc_lna.py: reference_row_ties_floating.patch,
       whose three floating ties the script names and leaves out of its
       count, and reference_row_lifted.patch, which it fails on LU.b, both
       applied to a copy of the generator. tests/test_rules_cases.py holds
       the planted layouts of both scripts.
   * - 7\. A 0.4 um Metal2 strip 0.23 um above a drain pad of ccc_lna and
       joined to it passed signoff's drc (the kit's deck), lvs and pex, the
       guard check and rules/wide_space.py, though M2.e asks for 0.24 um.
       Both checks took the metal against its own wide part, and when both
       lines are wide the coincident edges shielded the pair, so two wide
       lines or a notch in a wide shape passed at any gap on every
       wide-metal rule.
     - high
     - rules/wide_space.py runs KLayout's space check on the metal alone,
       which also finds notches, and judges a pair by its run along the
       wide part of either edge (a5bbfdc). The kit's deck still passes
       these cases, so ``kitdeck:wide_space:*`` stands in signoff/pending
       as a 'tool:' row and our script stands in. ccc_lna is clean under the
       fixed script, with M5.e the least margin on Metal2 to Metal5 at
       1.260 um, and its generator was not changed.
     - tests/test_rules_cases.py: two wide lines and a notch in a wide U
       for every rule, 0.01 um either side of the space and the run, and
       the review's reduced pair. tests/test_rules_ccc_lna.py:
       drain_pad_strip.patch applied to a copy of the generator, which the
       script fails at 0.230 um over 10.420 um (8.380 um before the pair
       grew to 24 fingers). On a clone of a5bbfdc with the patch,
       ``signoff run --only drc,lvs,pex`` and the guard check passed, and ``make rules`` failed M2.e alone.

The spiral model's effect on the design was also run. With the series L of L_s or L_d scaled by
0.9 and 1.1 at tt and ss_hot, no binding row is missed on the schematic, and the least gain is
12.98 dB with L_d at 0.9 at ss_hot (doc/spiral_sensitivity.rst).

Corner crossings
----------------

A review of the first cut ran the block at the crossings of the specification's ranges,
where slow devices meet best-case capacitors or fast devices meet worst-case capacitors and
resistors, and listed four cases. We first ran them again on the design at 95c19ac with
``signoff sim`` and our own .op runs. The figures after the fix come from the design of ae2004c,
run on that tree.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1\. At ss, 85 C and 1.08 V with best-case capacitors the gain and the
       match are worst, and no CI corner held them. At 95c19ac the schematic
       read 13.66 dB of gain and -12.63 dB of S11 there, and under mismatch
       12.50 dB and -10.77 dB at worst (30 samples). After extraction 2 of 30
       samples fell below 12 dB (11.49 dB at worst).
     - high
     - signoff/ccc_lna.toml adds the corners ss_hot_bcs and ff_hot_wcs, which
       every row holds, and ss_hot_bcs joins gain_mc and s11_mc. Rows of
       mean plus or less three sigma over the 30 samples hold idd at ff_hot,
       gain at ss_hot and ss_hot_bcs, and S11 at ss_hot. The sizing reads the
       crossings from the same file. On the schematic ss_hot_bcs now reads
       14.68 dB and -13.66 dB, and 13.51 dB and -11.55 dB at worst under
       mismatch (``signoff sim ... --schematic``).
     - Every signoff run. After extraction the gain rows at ss_hot miss and
       stand pending (Extraction, case 4).
   * - 2\. The pair carries 1.81 to 2.07 times the width ratio's current at tt
       over 1.08 to 1.32 V and 1.94 to 2.20 times at ff_hot, against the 1.58
       to 1.78 of the first review's case 1. The supply current's mean under
       mismatch sat 3.3 sigma below 1.5 mA at ff_hot (1.169 mA, sigma
       0.100 mA, schematic).
     - high
     - The reference is one finger drawn as the pair's, between the two
       halves with a dummy on each side, and the tables predict the pair
       current. The ratio stays, for the reason doc/sizing.rst gives under
       Bias. The sizing holds the supply current's mean plus three sigma
       under 1.5 mA (1.453 mA at ff_hot on the schematic).
     - tests/test_sizing.py: the tables' pair current within 5% of .op at
       every corner. The idd_3sigma row in every signoff run.
   * - 3\. The differential input resistance at 2.44 GHz was 137 ohm at tt and
       144 ohm at ss_hot against 100 ohm, so G_m,eff is short of 1/R_s.
     - low
     - Not changed in kind. The sizing holds S11 3 dB inside its limit and
       spends no current beyond that. For the design now the resistance is
       122 ohm at tt, 129 ohm at ss_hot and 143 ohm at ss_hot_bcs, where S11
       is -18.3, -16.3 and -13.7 dB on the schematic.
     - The s11, s11_mc and s11_3sigma rows in every signoff run.
   * - 4\. Each drain reaches its tank spiral over about 486 um of TopMetal2
       (4 um wide), whose series inductance an RC extraction cannot see. The
       review put it at 0.29 nH a side and saw the gain peak move from 2.54
       to 2.46 GHz.
     - medium
     - The extraction writes an inductor in every segment of an RF net longer
       than 100 um, with Grover's straight-bar self term and the mutuals of
       parallel segments (doc/extraction.rst). The sizing takes the same
       formula over the floorplan's routes (0.298 nH a side for the drains)
       and centres the gain peak at tt within 20 MHz of 2.44 GHz with them
       and the mixer load in place. Signoff's pex refuses L elements, so the
       judged netlist has them shorted. In our layout the tank, C_t and the
       output pins sit at the far end of the route, so the inductance carries
       only the drain's own capacitance and moves the peak by 1 MHz on the
       schematic and 6 MHz after extraction.
     - tests/test_routes.py and tests/test_extract.py (hand checks within 2%,
       a net of 90 um without inductors), tests/test_sizing.py (the design
       file's peak at tt between 2.40 and 2.48 GHz), and ``make routed``,
       which runs the sp rows on the netlist with the inductors in make test.

Probes at dab0314
-----------------

A review ran the design of dab0314 at more crossings of the specification's ranges, drew random
faults and probed our own checks. The lock then gained ss_cold and took over ss_hot_bcs and
ff_hot_wcs. The figures after the fix come from the signoff run of ``.ci/run`` at 34b556a, whose
design is that of dab0314, and from ``make crossings`` (doc/benches.rst).

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1\. At ss, -40 C, 1.08 V and 9 uA the extracted block draws 0.683 mA,
       the least of any corner, and 10 of 30 mismatch samples fall below
       12 dB of gain (mean less three sigma 10.61 dB). Balance under
       mismatch reached 2.67 degrees at ss_hot and 2.52 at ss_cold, while
       CI judged it at tt alone.
     - medium
     - The lock defines ss_cold, ss_hot_bcs and ff_hot_wcs, and judges S12
       and balance under mismatch at tt, ss_hot and ss_cold. Our gain and
       S11 rows under mismatch and their three-sigma rows run at all seven
       corners, the supply current's at tt and the fast corners, and NF's
       at tt and the slow corners. The sizing reads the seven corners, and
       samples the supply current at tt and every fast corner.
     - Every signoff run. The gain rows miss at ss_hot, ss_hot_bcs, ss_cold
       and (three sigma) ff_hot_wcs, and stand pending with their figures.
       Balance reads at most 0.248 dB and 2.67 degrees, S12 -28.45 dB.
   * - 2\. Our first configuration for case 1 gave the mismatch rows no
       corners, and signoff then sampled them at tt alone, so the pending
       gain rows read as met and signoff asked for their removal.
     - medium
     - Every row with samples lists its corners.
     - Every signoff run: gain_mc counts 210 samples, 47 of them below
       12 dB.
   * - 3\. The comment on the crossings in signoff/ccc_lna.toml said that
       slow devices with best-case capacitors pull the gain down. After
       extraction the tank sits below the band, so worst-case capacitors
       do (10.76 dB at ss_hot against 12.36 dB at ss_hot_bcs). Five more
       crossings had not been run.
     - low
     - The corners and their comment moved to the lock, and our comment on
       the mismatch rows gives the direction. ``make crossings`` runs op, sp
       and noise with 30 samples at seven crossings outside the lock, sf
       and fs among them. Every binding row holds there but the gain under
       mismatch at tt_hot_lowbias (4 of 30 below 12 dB).
     - ``make crossings``, outside CI. The miss stood pending as
       ``crossings:ccc_lna:tt_hot_lowbias`` until the design of 2ec4232,
       on which every binding row holds at all seven crossings (least
       gain of 30 samples there 13.97 dB, doc/benches.rst).
   * - 4\. In a fault draw at review, a bare NWell square of 0.62 um (the
       NW.a minimum) under C_dec with no ntap in it passed signoff's drc
       (the kit's deck), lvs and pex, the guard check and our own rules,
       because none of them asks whether a well is tied to a supply.
     - low
     - rules/nwell_tie.py asks every NWell for an ntap whose contact and
       Metal1 reach a net labelled vdd or vss, and ``make rules`` runs it
       (doc/layout_checks.rst). ccc_lna draws no NWell, so its generator
       was not changed.
     - tests/test_nwell_tie.py: the planted wells of
       tests/cases/rules/cases.py (tied, bare, an ntap on an unlabelled net
       or on ibias, without contact or Metal1, a missing and a garbled
       file), and c_dec_nwell_floating.patch applied to a copy of the
       generator, which the script fails at (-0.310, 322.925)-(0.310,
       323.545) um. On that layout the guard check, rules/latchup.py and
       rules/wide_space.py pass (at 50e32f4).
   * - 5\. The extraction printed each RF net's route inductance as the sum
       of its self terms, so a 32 um jog in the outp drain route lowered
       the printed figure from 0.632 to 0.586 nH though the route got
       longer. The netlist keeps the mutuals.
     - low
     - The printed figure is the inductance of the routed netlist at low
       frequency between the net's spiral pin and its transistor pins,
       mutuals included (doc/extraction.rst). A plain series sum with the
       mutuals would read 1.22 nH for outp, because the finger straps and
       plates of a net lie in parallel. outp now prints 0.519 nH.
     - tests/test_extract.py: a straight bar against the same bar with a
       32 um jog (546.7 against 558.9 pH, the hand sum of the self terms
       and twice the legs' mutual), and the hairpin against ngspice.
       tests/test_extract_block.py: outp and inp against ngspice on the
       routed netlist within 0.2%.
   * - 6\. Deleting the branch of rules/guard_check.py that asks for the
       ring's contacts passed every test, because a ring without contacts
       still failed, on the Activ's tie to vss.
     - low
     - A test removes the ring's contacts and asks for the line that names
       them. The check still asks only whether the ring has any contact, so
       a ring with most of its contacts removed passes. That is not
       changed.
     - tests/test_guard_check.py: test_ring_without_contacts_fails, which
       fails on a copy of guard_check.py with the branch deleted.

Device form of the input pair
-----------------------------

A review study at dab0314 stripped the wiring from copies of the extracted netlist and found
that the pair still lost gain against the schematic, because the extraction wrote its fingers
in another form than the schematic (issue 32). Fixing it also moved the sizing's tables, the
design and the two-tone bench. The figures after the fix come from ``make size`` at efd8b8b,
from the signoff runs of ``.ci/run`` at 34b556a (before) and 68d92c4 (after), from the two-tone
runs named in case 4, and from the tests named.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1\. The extraction wrote each finger of the pair as a lone w=5u ng=1
       transistor, while the schematic and the tables use one ng=24 device.
       The kit's card gives the outer fringe as cfrw / ng, so a lone finger
       carries 40% more gate capacitance at the pair's bias (6.742 against
       4.829 fF in ngspice). Without any wiring the extracted netlist read
       0.63 dB less gain and a peak 40 MHz lower than the schematic at tt.
     - high
     - Each finger is written as 1/ng of the transistor drawn on its
       diffusion (w=120u ng=24 m=1/24, areas and perimeters times 24), so
       the wiring is kept finger by finger and the model sees ng=24. The
       fingers drawn on each diffusion must equal the schematic's ng
       (doc/extraction.rst, Device form). With this and the re-sizing of
       case 2, gain after extraction at ss_hot rose from 10.76 to 11.55 dB.
     - tests/test_extract_block.py: without wiring the netlist matches the
       schematic within 0.001 dB and 0.1 MHz at tt and ss_hot (bounds
       0.1 dB and 5 MHz), and the same netlist in the old form misses by
       0.63 dB and 40 MHz. tests/test_device_form.py: the gate capacitance
       by hand from the card, 5.125 fF, 6% above ngspice's 4.829 fF and
       24% below the lone finger's 6.742 fF.
   * - 2\. The gm/ID tables swept a four-finger device and scaled its
       capacitances by width. Because the card gives the outer fringe and
       the wrapper the end diffusions once per device, the 24-finger pair
       read C_gs 7%, C_gd 11% and C_sb 30% too high at tt (70.3, 48.4 and
       38.3 fF against 65.3, 43.4 and 29.5 fF, from the tt table at the
       pair's operating point, doc/sizing.rst).
     - medium
     - The tables also sweep an eight-finger device and hold each
       capacitance as a slope per width and a part per device
       (doc/sizing.rst). The sizing ran again: C_c 47.475 to 45.05 um
       square, C_t 10.47 to 10.405 um, L_s d 166.37 to 166.93 um, L_d d
       137.03 to 137.85 um, still 24 fingers. The predicted gain now lies
       within 0.15 dB of the simulated one at every corner (0.33 dB before).
     - tests/test_gmid.py: the four capacitances of a 120 um ng=24 device
       from the table within 1% of a direct .op (errors 0.004% at most),
       and apart by more than 3% from six times the 20 um device for C_gs
       and C_sb.
   * - 3\. The extraction took a missing w of a transistor as 0 and never
       read ng. A schematic line with ``ng=`` and no value made klayout's
       SPICE reader fail with std::bad_alloc, and once give no answer
       within two minutes.
     - low
     - Every device line must give its sizes, and a transistor a whole ng,
       as numbers. A parameter with no value is refused before klayout
       reads the file. Each fails with one ``extract:`` line and no
       netlist.
     - tests/test_extract_block.py: the pair's line without ng, without w,
       with ng=abc, ng=2.5 or ``ng=``, with ng=12 and with two devices of
       12 fingers.
   * - 4\. After the re-sizing, the two-tone runs at ss_hot and ss_hot_bcs on
       the extracted netlist were void, because between -40 and -30 dBm the
       lower product rose 3.34 and 2.57 dB per dB, outside 3 +/- 0.3. The
       iip3 row then had no value at two corners. In probe runs on the
       extracted netlist of efd8b8b outside CI, whose folders were not kept
       and which were not repeated, at ss_hot, from -50 to
       -25 dBm in 5 dB steps with the bench's uniform 4 ps steps, the lower
       product's intercept reads 11.5, 10.7, 10.4, 10.1, 8.7 and 6.2 dBm,
       so fifth-order terms show above -35 dBm, where Benches, case 4 had
       placed the end of the 3:1 region on the schematic. Steps of 2 ps read within
       0.13 dB. reltol=1e-8 cut 10% of the steps short, and the uneven steps
       moved the -30 dBm intercept by 2.5 dB, so the bench keeps 1e-7.
     - medium
     - The slope is checked at 2.44 GHz between -45 and -35 dBm, where every
       corner rises 2.82 to 3.13 dB per dB on the schematic and after
       extraction (2.82 to 3.03 in ``signoff sim --schematic`` twotone at
       b04b969, 2.94 to 3.13 in the signoff run of ``.ci/run`` at b04b969,
       both read from their records with twotone_post). The band edges stay
       at -30 dBm alone, because at -35 dBm two of them stood only 11.8 and
       9.8 dB above the empty bins after extraction, in the same probe runs.
       There, at ss_hot, the -30 dBm intercept lies 1.7 dB below the
       -40 dBm one, so the edges err low.
     - The iip3 row in every signoff run. tests/test_twotone_bench.py: the
       cubic stage within 0.5 dB, and the fifth-order stage void.

Layout passes
-------------

The plan's second round (its cases 10 to 13, read by hand calculation only) asked that the
sizing close on the layout, after the first sized design lost its gain to the wiring (issue
16). The cases below are those four, the gain lost to the output wiring that started the
round, and one fault found while the layout pass was built. The figures come from ``make
size`` and ``make sized`` at 2ec4232 (doc/sizing.rst, Result), from the signoff run of
``.ci/run`` at 2ec4232, and from the tests named.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1\. Gain lost to the output wiring. The wiring on each drain net
       (78 fF to ground and 13 to 14 fF to the source net of the same side in
       every layout read back here) pulled the drain tank below the band: in
       the signoff run of ``.ci/run`` at
       68d92c4 the gain at ss_hot read 14.40 dB on the schematic and 11.55 dB
       after extraction, and the gain peak at tt lay at 2.27 GHz.
     - high
     - The sizing closes on the extracted layout (doc/sizing.rst, Layout
       passes). The first layout pass of ``make size`` reproduced the loss
       (11.55 dB at ss_hot, peak 2.274 GHz at tt); the third met every goal.
       The committed design reads 14.60 dB at ss_hot after extraction.
     - tests/test_sizing.py: every goal holds on the design file's extracted
       figures, the extracted gain at tt lies within 0.05 dB of ``signoff sim
       sp --corner tt`` on the build of the same file, and the extracted
       peak at tt lies within 20 MHz of 2.44 GHz. The gain rows in the
       signoff run of ``.ci/run`` at 2ec4232.
   * - 2\. The layout pass was reached only after the schematic loop
       converged (review case 11), so a loop stopped at its cap would reach
       signoff tuned on the schematic alone.
     - high
     - The schematic loop hands its best iteration to the layout pass when it
       ends, converged or not. Convergence and misses are judged on the
       extracted figures only, and "cannot be met" is said of a row of the
       specification, after extraction, never of a margin.
     - tests/test_layout_loop.py: a loop stopped at two iterations with a
       miss still builds the layout. The start with 20% less current per
       finger (doc/sizing.rst) stopped its first schematic loop at eight of
       eight and converged after three layout passes.
   * - 3\. The read-back left out route resistance and inductance (review case
       12), which move the tank and its loss as much as the capacitance does.
     - medium
     - The read-back takes each routed net's series resistance by layer and
       via, from a 1 A solve between the route's ends, and its inductance with
       the partner's route in antiphase, from the extraction's inductors and K
       lines. The sizing's netlist writes them in series between the device
       and the far end, at the corner's sheet and temperature. For the
       committed layout outp reads 2.06 ohm (1.37 ohm of it on TopMetal2) and
       0.295 nH.
     - tests/test_layout_loop.py: the drain route drawn alone reads its
       TopMetal2 resistance within 10% of its squares times 0.011 ohm, and
       the committed read-back inductance of outp lies within 5% of the
       floorplan's Grover sum of the same segments. tests/test_extract.py
       holds the extraction's inductance of a TopMetal2 line against a hand
       calculation.
   * - 4\. The read-back counted the spirals' capacitance twice (review case
       13): the extracted netlist writes each spiral's oxide and substrate
       capacitors, and the spiral model holds them too.
     - medium
     - The read-back skips the capacitors of kind "spiral". A layout of one
       spiral and no wiring reads 0.85 fF on each net, not the zero the
       review asked for: the kit's PCell draws a 9 um by 1 um TopMetal1 lead
       stub outside its IND marker on each pin, which is wire that the spiral
       model does not hold, so the read-back keeps it. The spiral's own
       capacitors there are 84 fF per pin.
     - tests/test_layout_loop.py: the one-spiral layout reads the stub's
       area and fringe by hand within 5%, and none of the spiral's own
       capacitors. The drain route drawn alone reads its segments' area and
       fringe by hand within 10%. In the block the same net reads about
       twice that, the rest at the device end, which no hand sum covers.
   * - 5\. CI time with the layout pass (review case 10): up to eight passes
       of about 75 s each would have pushed CI past 60 minutes on 2 cores.
     - high
     - Each loop has a stated cap: eight schematic iterations and four layout
       passes. In CI ``make sized`` starts from the parasitics and offsets
       recorded in the committed design file and converges in one layout
       pass. It took 109 to 140 s on 2 cores (85 s at 02f1e81 without the
       layout pass).
     - ``.ci/run`` on 2 cores at 2ec4232: exit 0 after 3152 s, 2576 s of it in signoff's spec check (doc/benches.rst).
   * - 6\. The sizing's own ngspice runs did not start from gmin stepping, as
       signoff's runs do (``options = "noopiter"`` in signoff/ccc_lna.toml).
       On one extracted layout of the loop the sp runs at ss_hot and
       ss_hot_bcs settled on a false operating point, the gain peaked at the
       sweep's edge, and the sizing stopped.
     - medium
     - Every run of ``ngspice.run`` carries ``.option noopiter``. The same
       deck with it read a peak of 2.421 GHz.
     - tests/test_sizing.py: the sizing's options are signoff's.
