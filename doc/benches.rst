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

At 2.44 GHz the bench runs -40 and -30 dBm per tone, and checks that each product rises
3 +/- 0.3 dB per dB of its tone between them. The band edges are run at -30 dBm only, because
a run on the extracted netlist takes minutes. Each centre reports the least intercept of its
products and levels, and ``iip3_min_dbm`` is the least of the three centres. A run is void,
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

Run time
--------

The extracted netlist writes each pair finger (48 in the design now) as its own transistor, which makes a
transient step about 25 times as long as on the schematic. In ``.ci/run`` at e53e843 on 6 cores
one two-tone transient took about 6 seconds on the schematic and 2 minutes on the extracted
netlist, and a whole P1dB run at one corner about 10 seconds and 2.5 minutes. ``make figures``
therefore runs twotone and p1db on the schematic only, and their extracted figures come from
``make signoff``.

Time in CI
----------

The table gives the wall time of each step of ``.ci/run`` at 50d96bc, with the six corners of
signoff/ccc_lna.toml. Both runs started together on clean clones with shared/ beside them, an
empty HOME and PDK=sky130A, one pinned with ``taskset -c 6,7`` and the other with ``taskset -c
0-5``. The make steps are read from the file times of each run's outputs, and the signoff checks
from signoff's own report. Signoff runs lvs beside the spec simulations, so its lvs time on 6
cores is mostly waiting for a core.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Step
     - 2 cores (s)
     - 6 cores (s)
   * - virtual environment and package
     - 16
     - 17
   * - benches, schematic, layout and both extractions (``make ccc_lna``)
     - 5
     - 5
   * - sizing again for the rebuilt check (``make sized``), tables included
     - 72
     - 55
   * - pytest
     - 177
     - 188
   * - guard-ring check, ``make rules`` and ``make routed``
     - 192
     - 163
   * - signoff: pex
     - 8
     - 1
   * - signoff: lvs
     - 16
     - 493
   * - signoff: drc
     - 15
     - 7
   * - signoff: spec
     - 2270
     - 756
   * - signoff: faults
     - 43
     - 31
   * - whole run
     - 2775
     - 1214

In the 2-core run the spec check's runs took, each on one core (read from the run folders' file
times, to the second):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Bench
     - Runs
     - Time of one run (s)
   * - twotone, one corner (four transients)
     - 6
     - 482 to 547
   * - p1db, one corner (34 steps)
     - 6
     - 173 to 201
   * - sp, corners and mismatch samples
     - 126
     - 1 to 3
   * - op and noise, corners and mismatch samples
     - 66 each
     - 0 to 1

The two-tone corners set the floor. On 2 cores two of them run side by side, so the six take
about 1550 s of the 2270 s, and the P1dB corners about 560 s more. The 24-finger pair of this
design makes each extracted run longer than the 20-finger one of 3755a8a (372 to 379 s for a
two-tone corner then, with the default solver). At 46 minutes on 2 cores, a second block of the
same size with the same corners would not fit the 60-minute budget without sharing runs.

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
