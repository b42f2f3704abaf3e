Testbenches
===========

Every bench is an xschem testbench in ``xschem/`` with its own ngspice control script,
netlisted by ``make benches`` into ``build/BLOCK/benches/``. The same deck runs on the
schematic netlist and on the extracted one, and signoff supplies the models, the corner and
its parameters. Each bench drives the block as the specification describes it: 50 ohm per
input pin from an ideal balun, 100 fF of pad on each input, the mixer load (2 kohm
differential, 200 fF per side) on the outputs, and the reference current from vdd into
ibias.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Bench
     - Analysis
     - Figures
   * - op
     - .op
     - ``idd_ma``, the current of the vdd source, which feeds ibias too
   * - sp
     - .ac with four single-ended ports, mixed-mode by ``sp_post.py``
     - ``s11_max_db``, ``av_min_db``, ``s12_max_db``, ``k_min``, ``amp_imb_db``,
       ``phase_imb_deg``
   * - noise
     - .noise over 2.40 to 2.48 GHz, 33 points
     - ``nf_max_db`` and ``nf_db`` at 2.44 GHz
   * - twotone
     - four transients, two levels at 2.44 GHz and one at each band edge, read by
       ``twotone_post.py``
     - ``iip3_min_dbm`` and ``iip3_2400_dbm``, ``iip3_2440_dbm``, ``iip3_2480_dbm``
   * - p1db
     - 34 transients of one tone at 2.44 GHz, 1 dB apart, read by ``p1db_post.py``
     - ``ip1db_dbm`` and ``gain_db``, the gain from the source EMF at the first step

Noise figure
------------

The source resistors and the mixer load are ``noisy=0``, and the control script adds the
source's noise at 290 K, F = 1 + S_in / (4 k 290 R) with R = 100 ohm. A resistor's ``temp=``
would not do this, because ngspice 45 reads it as an offset from TNOM. The mixer's noise
belongs to the mixer.

Two-tone intercept
------------------

The tones sit 5 MHz either side of 2.40, 2.44 and 2.48 GHz, so both tones and both
third-order products are whole multiples of 5 MHz. Each run settles for 150 ns from the
operating point and then records 200 ns, exactly one period of 5 MHz, and the post script
reads every bin with a plain DFT over that record, with no window and no padding. The tone
amplitude is sqrt(8 R P) for an available power P per tone from R = 100 ohm.

The intercept of the lower product is taken as

    A_IIP3^2 = A1 A2 |Y(f1)| / |Y(2 f1 - f2)|

with A1 and A2 the source amplitudes read from the drive, and likewise for the upper
product. For a cubic stage this equals 4 a1 / (3 a3) for any two tone amplitudes, so a test
drives the tones unequal in both orders.

At 2.44 GHz the bench runs -45 and -35 dBm per tone, and checks that each product rises
3 +/- 0.3 dB per dB of its tone between them. The band edges are run at -30 dBm only, because
a run on the extracted netlist takes minutes. At -30 dBm the centre's products already rise
faster than 3:1 at the slow hot corners, where fifth-order terms show, and at -35 dBm the band
edges' products came too close to the numerical floor (doc/design_review.rst, Device form of
the input pair, case 4). Each centre reports the least intercept of its products and levels,
and ``iip3_min_dbm`` is the least of the three centres. A run is void,
and prints no figure, when the slope is outside its band or when a product stands less than
15 dB above the bins 10 and 20 MHz from its centre, where only numerical error and a
still-settling bias can fall.

The products of this LNA lie 85 to 105 dB below the tones in its 3:1 region, which ngspice
reaches only with reltol=1e-7, vntol=1e-9 and steps held at 4 ps (trtol=700). A 1 uF block
capacitor made Newton fail now and then at that tolerance, so the two-tone bench has none.
doc/design_review.rst gives the runs behind each setting.

Compression point
-----------------

The P1dB bench steps the available power from -25 dBm to +8 dBm in 1 dB steps. Each step
settles for 20 ns and records 25 periods of 2.44 GHz. The reference gain is the first step's,
and the post script interpolates, linearly in dB, the input power where the gain first falls
1 dB below it. The LNA expands by 0.3 to 1.25 dB before it compresses, so the reference is
not the peak gain.

Crossings
---------

Every signoff run judges the seven corners of the limits file. Seven more crossings of the
specification's ranges are run once, outside CI, with op, sp and noise on the extracted netlist
and 30 mismatch samples each: ``make crossings`` runs ``signoff sim`` on
signoff/ccc_lna.crossings.toml, which adds them to the configuration. The thick-metal sheet
resistances follow the resistors' corner (21 and 14.5 mohm/sq with wcs, 15 and 7.5 with bcs,
18 and 11 at typical). The table comes from that run on the tree of 2ec4232, outside CI (61 s on
8 cores).

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 8 8 8 12 10

   * - Corner
     - Process, vdd, temperature, ibias, res and cap
     - I_DD (mA)
     - S11 (dB)
     - Gain (dB)
     - NF (dB)
     - Gain, least of 30 (dB)
     - Gain, mean less 3 sigma (dB)
   * - tt_hot_lowbias
     - tt, 1.08 V, 85 C, 9 uA, wcs, bcs
     - 0.847
     - -16.07
     - 14.86
     - 3.92
     - 13.97
     - 13.76
   * - ff_hot_lowv
     - ff, 1.08 V, 85 C, 11 uA, bcs, bcs
     - 1.068
     - -18.38
     - 16.80
     - 3.36
     - 16.04
     - 15.86
   * - ss_cold_bcs
     - ss, 1.08 V, -40 C, 9 uA, wcs, bcs
     - 0.728
     - -16.23
     - 16.87
     - 2.51
     - 15.92
     - 15.65
   * - ff_cold_highv_wcs
     - ff, 1.32 V, -40 C, 11 uA, wcs, wcs
     - 1.105
     - -25.64
     - 18.64
     - 2.15
     - 17.92
     - 17.71
   * - ss_hot_highv_bcs
     - ss, 1.32 V, 85 C, 9 uA, wcs, bcs
     - 0.894
     - -18.53
     - 15.72
     - 3.76
     - 14.79
     - 14.60
   * - sf
     - sf, 1.2 V, 27 C, 10 uA, typical
     - 0.928
     - -20.14
     - 17.30
     - 2.93
     - 16.45
     - 16.25
   * - fs
     - fs, 1.2 V, 27 C, 10 uA, typical
     - 0.990
     - -21.01
     - 17.48
     - 2.87
     - 16.68
     - 16.48

Every binding row holds at every crossing, nominally and under mismatch. Over the 210 samples
of the seven crossings the supply current is at most 1.291 mA (ff_cold_highv_wcs), S11 at most
-13.84 dB (ss_cold_bcs), the gain at least 13.97 dB and NF at most 4.17 dB (tt_hot_lowbias), S12
at most -31.49 dB, and the balance at most 0.187 dB and 1.37 degrees. twotone and p1db are not
run at the crossings. On the design of 68d92c4, before the sizing closed on the layout, the
gain's mean less three sigma at tt_hot_lowbias read 11.95 dB against 12 dB, and at 50e32f4,
before the device form of issue 32, 4 of 30 samples there fell below 12 dB (least 11.68 dB).

Run time
--------

The extracted netlist writes each pair finger (52 in the design of 2ec4232) at its own nodes, which makes a
transient step about 25 times as long as on the schematic. In ``.ci/run`` at e53e843 on 6 cores
one two-tone transient took about 6 seconds on the schematic and 2 minutes on the extracted
netlist, and a whole P1dB run at one corner about 10 seconds and 2.5 minutes. ``make figures``
therefore runs twotone and p1db on the schematic only, and their extracted figures come from
``make signoff``.

Time in CI
----------

The table gives the wall time of each step of ``.ci/run`` at 02f1e81, with the seven corners of
the limits file. Both runs started together on clean clones with shared/ beside them, an empty
HOME and PDK=sky130A, one pinned with ``taskset -c 6,7`` and the other with ``taskset -c 0-5``.
The make steps are read from the file times of each run's outputs, the guard-ring check, ``make
rules`` and ``make routed`` are what remains, and the signoff checks come from signoff's own
report. Signoff runs lvs beside the spec simulations, so its lvs time on 6 cores is mostly
waiting for a core.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Step
     - 2 cores (s)
     - 6 cores (s)
   * - virtual environment and package
     - 13
     - 14
   * - benches, schematic, layout and both extractions (``make ccc_lna``)
     - 4
     - 4
   * - sizing again for the rebuilt check (``make sized``), tables included
     - 85
     - 57
   * - pytest
     - 154
     - 154
   * - guard-ring check, ``make rules`` and ``make routed``
     - 186
     - 163
   * - signoff: pex
     - 5
     - 1
   * - signoff: lvs
     - 13
     - 413
   * - signoff: drc
     - 10
     - 5
   * - signoff: spec
     - 2147
     - 830
   * - signoff: faults
     - 32
     - 27
   * - whole run
     - 2637
     - 1256

In the 2-core run the spec check's runs took, each on one core (read from the run folders' file
times, to the second):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Bench
     - Runs
     - Time of one run (s)
   * - twotone, one corner (four transients)
     - 7
     - 394 to 429
   * - p1db, one corner (34 steps)
     - 7
     - 142 to 155
   * - sp, corners and mismatch samples
     - 217
     - 1 to 5
   * - op and noise, corners and mismatch samples
     - 127 each
     - 0 to 1

The two-tone corners set the floor. On 2 cores two of them run side by side, so the seven take
about 1440 s of the 2147 s, and the P1dB corners about 520 s more. The 210 sp samples of the
mismatch rows at every corner add about 130 s. At 44 minutes on 2 cores, a second block of the
same size with the same corners would not fit the 60-minute budget without cheaper transient
runs. The 6-core run of 50d96bc with six corners took 1214 s, and the 2-core one 2775 s, when
one two-tone corner took 482 to 547 s.

At 0a8d3f2, with the re-sized design and the two-tone levels of issue 32, ``.ci/run`` took
3107 s on 2 cores alone (``taskset -c 6,7``), 2482 s of it in the spec check, with two-tone
corners of 433 to 479 s and P1dB corners of 159 to 216 s. Beside a 6-core run the 2-core run
took 3536 s, and the 6-core one 1717 s. The runs are slower than at 02f1e81 on the same
host with nothing in the benches' step counts changed: the P1dB corner at tt of e95302d's own
extracted netlist took 232 s beside one other run, against 242 s for 0a8d3f2's. That one corner
puts 4% on the change, against 18% between the 2-core runs of 02f1e81 (2637 s) and 0a8d3f2, so
most of the rise came with the host; the other benches were not timed this way. The margin
under 60 minutes on 2 cores is 8 minutes.

At 2ec4232, with the layout pass in the sizing (issue 16), ``.ci/run`` took 3152 s on 2 cores
alone (``taskset -c 6,7``, folder /tmp/ci_A2core_2OEh, the only run on the host), 2576 s of it in
the spec check, and exited 0 with every spec row met. ``make sized``, which now starts from the
parasitics recorded in the committed design file and runs one layout pass, took 134 s (from the
extracted netlist's file time to the design file's), against 85 s at 02f1e81 without the layout
pass; pytest took 197 s. The margin under 60 minutes on 2 cores is 7.5 minutes.

At c76d663, which still ran ``make figures`` in CI, ``.ci/run`` took 1486 s on 2 cores
(``taskset -c 6,7``), of which ``make figures`` took 179 s. Before the locked
limits caught input_w_halved on S11 alone, signoff ran that fault through every bench at every
corner, and the faults check alone took 2488 s at e53e843 on 6 cores.

The two-tone and P1dB benches select ngspice's KLU solver in their control scripts (``option
... klu``). On an extracted netlist of ccc_lna at tt, one core each, a 200 ns two-tone transient took 58 s
with KLU and 83 s with the default solver, and the waveforms agreed to 1e-10 V. A whole P1dB
run took 195 s and 264 s, and read 3.1989 dBm and 3.1987 dBm. KLU is set in the benches and not
in the signoff configuration, because ngspice 45 refuses .noise with it ("Noise simulation is not
(yet) supported with 'option KLU'").
