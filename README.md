# violet-match

violet-match sizes, draws and verifies 2.4 GHz low-power LNAs on IHP SG13G2 for radio chips that reuse them from one tape-out to the next. The first block, `ccc_lna`, is a differential common-gate LNA with capacitive cross-coupling: each input drives the source of its own input transistor and, through C_c, the gate of the other one, so the effective transconductance is (1 + A) g_m with A = C_c / (C_c + C_gs). The match to 50 ohm per side then needs about half the current of a plain common-gate stage. The block is built from sg13_lv_nmos, cap_cmim, rppd and the kit's inductor2 spirals at 1.2 V.

The tool sizes the block from its spec file (`specs/ccc_lna.toml`): it builds gm/ID tables of sg13_lv_nmos from ngspice, solves the thesis equations for a first design, predicts the mirror's pair current from the same tables, and then simulates the design at every corner, with the series inductance of the routes that the floorplan draws, and corrects it until the simulated figures keep the spec file's margins and the gain peaks at 2.44 GHz at tt (doc/sizing.rst). The result is the design file `designs/ccc_lna.json`, from which the tool writes the xschem schematic and symbol, netlists them and the testbenches with xschem, and draws the layout with klayout.db. `signoff` then judges the block.

## Commands

| Command | Does |
|---|---|
| `make size ccc_lna` | the main job: creates the virtual environment on first use, sizes every block from its spec file into `designs/`, and builds every view of the block into `build/ccc_lna/` (schematic, netlist, benches, layout, extracted netlist) |
| `make test` | the tests: builds every view of the block, sizes it again into `build/size/` for signoff's rebuilt check, runs pytest, the guard-ring check, our own LU.b, wide-metal spacing and NWell tie checks (`make rules`) and the sp rows on the extracted netlist with its route inductors (`make routed`) on every layout, then `signoff run signoff/ccc_lna.toml` on what was just built, then prints `signoff/pending` |

`make ccc_lna` alone builds the views from the committed design file without sizing, which is how the planted faults are rebuilt. Both commands set `PDK=ihp-sg13g2` themselves and expect the kit under `$PDK_ROOT` (default `/opt/pdk`). `make views` copies the generated schematic and symbol into `xschem/` for committing, and `make figures` prints every bench's figures on the schematic and those of op, sp and noise on the extracted netlist for the datasheet, then writes the spiral sensitivity study `doc/spiral_sensitivity.rst` (CI does not run it, because signoff simulates every judged figure itself). `make crossings` runs op, sp and noise with 30 mismatch samples on the extracted netlist at seven crossings of the specification's ranges that the lock leaves out (doc/benches.rst), also outside CI. The command `violet-match` (in the virtual environment) has the subcommands `size`, `tables`, `check-spec` and `extract`.

## Tools

The project needs ngspice 45, xschem, KLayout with its Python module, Magic, Netgen, the IHP SG13G2 kit and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, with its reason.

## Layout of the repository

| Path | Holds |
|---|---|
| `specs/` | spec files, one per block: design conditions, margins and the locked limits file they name |
| `designs/` | design files written by `violet-match size`, one per block |
| `violet_match/` | the package: spec reader, ngspice runner, gm/ID tables, sizing of each topology, kit module, spiral model in Python and its Greenhouse reference from the drawn PCell, spiral sensitivity study, schematic writer, layout generators, RC extraction, bench post scripts |
| `models/inductor2.lib` | our lumped model of the kit's inductor2 spiral, which the kit does not model |
| `xschem/` | testbenches (op, sp, noise, twotone, p1db), the spiral symbol, and the generated schematic and symbol of each block |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the sizing, the spiral model, the extraction, the testbenches, our own layout checks and the design review |
| `rules/` | our own layout checks beside the kit's deck: the input pair's guard ring, LU.b and the wide-metal spacing rules |
| `tests/` | pytest tests, with own inputs in `tests/cases/` and the planted faults in `tests/faults/` |

## Status

`designs/ccc_lna.json` is sized by the tool. It passes drc and lvs in `signoff run`, and the sized design file is rebuilt in CI and compared with the committed one. The spec rows are judged on our own extracted netlist (doc/extraction.rst), which signoff's pex check accepts, at the seven corners of the limits file, which include three crossings (ss_hot_bcs: ss, 85 C, 1.08 V, best-case capacitors; ff_hot_wcs: ff, 85 C, 1.32 V, worst-case capacitors and resistors; ss_cold: ss, -40 C, 1.08 V, 9 uA). The extraction writes each input transistor as the schematic does, one device of 24 fingers, so with its wiring removed it reads the schematic's gain and peak (doc/extraction.rst, Device form). After extraction every row is met except gain at ss_hot, gain_mc at ss_hot, and gain_3sigma at ss_hot, ss_cold and ss_hot_bcs, which stand in `signoff/pending` with their figures: the layout's wiring pulls the gain peak from 2.44 GHz to 2.27 GHz at tt, and the sizing sees the routes' inductance but not their capacitance. The five planted faults are all caught. The table gives the design now in `designs/ccc_lna.json` (commit efd8b8b): `signoff sim --schematic` on the schematic at efd8b8b, with the two-tone column at 68d92c4, and in parentheses the signoff run of `.ci/run` at 68d92c4 on the extracted netlist. IIP3 is the least of the three centres, and P1dB is a stretch row (doc/benches.rst).

| Corner | I_DD (mA) | S11 max (dB) | Gain min (dB) | NF max (dB) | S12 max (dB) | K min | IIP3 (dBm) | P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.923 (0.909) | -18.08 (-22.17) | 17.36 (14.67) | 2.68 (3.04) | -29.21 (-32.64) | 1.40 (4.71) | 3.35 (5.08) | -1.16 (1.73) |
| ss_hot | 0.751 (0.741) | -16.12 (-17.00) | 14.40 (11.55) | 3.72 (4.15) | -29.01 (-32.76) | 1.42 (5.34) | 6.68 (7.10) | 0.84 (4.27) |
| ff_cold | 1.072 (1.055) | -18.59 (-27.95) | 19.08 (17.53) | 1.87 (2.14) | -29.45 (-32.59) | 1.40 (4.17) | 9.79 (9.39) | -2.08 (-0.48) |
| ff_hot | 1.164 (1.143) | -18.61 (-23.77) | 17.63 (16.18) | 2.87 (3.31) | -29.45 (-32.83) | 1.43 (5.10) | 4.19 (5.00) | -0.62 (0.74) |
| ss_hot_bcs | 0.751 (0.741) | -13.55 (-15.69) | 14.65 (13.14) | 3.74 (4.16) | -28.95 (-32.59) | 1.44 (5.12) | 6.64 (7.38) | 0.69 (2.09) |
| ff_hot_wcs | 1.140 (1.119) | -27.30 (-26.92) | 16.70 (13.87) | 3.12 (3.57) | -29.70 (-33.30) | 1.42 (5.72) | 5.57 (7.15) | 0.47 (3.65) |
| ss_cold | 0.691 (0.683) | -17.68 (-19.66) | 16.29 (13.07) | 2.37 (2.64) | -28.95 (-32.47) | 1.38 (4.32) | 4.12 (4.19) | -1.16 (2.89) |

Under 30 mismatch samples per corner the extracted netlist gives at most 1.303 mA at ff_hot (limit 1.5 mA, and 1.407 mA as mean plus three sigma), S11 of -13.58 dB at ss_hot_bcs and -11.99 dB there as mean plus three sigma (limit -10 dB), gain of 10.58 dB at ss_hot (limit 12 dB, pending), NF of 4.43 dB at ss_hot_bcs (limit 5 dB), S12 of -32.38 dB at ss_cold, and a balance of 0.199 dB at ss_cold and 2.37 degrees at ss_hot (limits 0.5 dB and 3 degrees), in the signoff run of .ci/run at 68d92c4. At the seven crossings of `make crossings` at 68d92c4 every binding row holds except the gain's mean less three sigma at tt, 85 C, 1.08 V and 9 uA (11.95 dB), which stands pending (doc/benches.rst). The layout is 642,514 um2 in signoff, far over the 200,000 um2 stretch row, because the four inductor2 spirals are placed one diameter apart.

The reference is one 5 um finger drawn as the pair's, between the two halves of the pair with a dummy finger on each side. Its drain sits at V_GS while the pair's drains sit at vdd, so the pair carries 1.78 to 2.04 times the width ratio's current at tt over 1.08 to 1.32 V and 1.93 to 2.20 times at ff_hot. The sizing predicts that current from the gm/ID tables within 2.6% of .op at every corner (doc/sizing.rst).

The differential gain peaks at 2.437 GHz at tt in the sizing's own runs, which carry the routes' series inductance, and at 2.274 GHz on the extracted netlist (the sp bench of `violet_match.benches.routed` on the build of efd8b8b, on the netlist with its route inductors shorted, as signoff judges it). The routes' inductance (about 0.5 nH a side for the drains, as the extraction prints it) moves the peak by 5 MHz after extraction, to 2.268 GHz, because the tank, C_t and the output pins sit at the far end of each drain route.

Our spiral model has no field solver and no silicon measurement behind it. Its series L is the current-sheet expression with Rosa's corrections to separate tracks, the inner turn's opening for the leads, the leads' loop and four terms fitted to a Greenhouse sum of partial inductances over the drawn PCell (doc/inductor_model.rst). Against that reference it lies from -1.03% to +0.78% on a grid of 16 geometries that spans tracks of 2 to 20 um, 1 to 10 turns and outer diameters up to 300 um, and its DC resistance is within 1.3% (`python -m violet_match.spiral_reference --grid` at 3682b79). Before 3682b79 the model read 4.5% high for L_d and 24% high for the PCell's default. With the series inductance of L_s or L_d scaled by 0.9 and 1.1 at tt and ss_hot, the schematic misses no binding row (doc/spiral_sensitivity.rst, from `python -m violet_match.sensitivity ccc_lna` at afc00e1, which `make figures` runs). The tightest point is L_d at 1.1, where the gain at ss_hot falls from 14.40 dB to 13.41 dB. On the extracted netlist, which already misses the gain row at ss_hot, that step was not run.

Our own reading of LU.b, of the wide-metal spacing rules and of the NWell ties (doc/layout_checks.rst) gives these worst margins, from `make rules BLOCK=ccc_lna` at 698869f, which reads the same figures as at ae2004c. ccc_lna draws no NWell, so the tie check measures nothing on it. The kit's deck in signoff's drc passes the same layout. It also passes two wide lines, or a notch in a wide shape, closer than the wide-metal space, which our script fails, so that case stands in `signoff/pending` as a `tool:` row.

| Block | Rule | Shapes measured | Worst | Margin (um) |
|---|---|---|---|---|
| ccc_lna | LU.b (at most 20 um) | 5 N+ Activ shapes, 6 vss ties | 7.350 um from a tie | 12.650 |
| ccc_lna | M1.e (at least 0.22 um) | 60 Metal1 shapes | 1.000 um over a run of 6.44 um | 0.780 |
| ccc_lna | M2.e (at least 0.24 um) | 15 Metal2 shapes | 1.370 um over a run of 1.35 um | 1.130 |
| ccc_lna | M3.e and M4.e (at least 0.24 um) | 9 and 8 shapes | 1.810 um over a run of 2.50 um | 1.570 |
| ccc_lna | M5.e (at least 0.24 um) | 9 Metal5 shapes | 1.500 um over a run of 8.00 um | 1.260 |
| ccc_lna | M1.f, M2.f to M5.f, TM2.bR | 60, 15, 9, 8, 9 and 21 shapes | no judged pair within 5 um of the space | above 5 |
| ccc_lna | NWell ties | 0 NWell shapes | no well drawn | none |
