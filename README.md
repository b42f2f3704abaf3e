# violet-match

violet-match sizes, draws and verifies 2.4 GHz low-power LNAs on IHP SG13G2 for radio chips that reuse them from one tape-out to the next. The first block, `ccc_lna`, is a differential common-gate LNA with capacitive cross-coupling: each input drives the source of its own input transistor and, through C_c, the gate of the other one, so the effective transconductance is (1 + A) g_m with A = C_c / (C_c + C_gs). The match to 50 ohm per side then needs about half the current of a plain common-gate stage. The block is built from sg13_lv_nmos, cap_cmim, rppd and the kit's inductor2 spirals at 1.2 V.

The tool sizes the block from its spec file (`specs/ccc_lna.toml`): it builds gm/ID tables of sg13_lv_nmos from ngspice, solves the thesis equations for a first design, and predicts the mirror's pair current from the same tables. A schematic loop then simulates the design at every corner and corrects it until the simulated figures keep the spec file's margins and the gain peaks at 2.44 GHz at tt. A layout pass draws and extracts the design, judges the extracted netlist at every corner, and where it misses, reads each RF net's extracted capacitance, series resistance and series inductance back into the sizing's netlist and runs the schematic loop again, until the margins hold after extraction (doc/sizing.rst). A specification out of reach ends in one line that names the row and its best figure, with no design file. The result is the design file `designs/ccc_lna.json`, which records the predicted, schematic and extracted figures at every corner, from which the tool writes the xschem schematic and symbol, netlists them and the testbenches with xschem, and draws the layout with klayout.db. `signoff` then judges the block.

## Commands

| Command | Does |
|---|---|
| `make size ccc_lna` | the main job: creates the virtual environment on first use, sizes every block from its spec file into `designs/`, and builds every view of the block into `build/ccc_lna/` (schematic, netlist, benches, layout, extracted netlist) |
| `make test` | the tests: builds every view of the block, sizes it again into `build/size/` for signoff's rebuilt check, starting from the parasitics and offsets that the committed design file records, runs pytest, the guard-ring check, our own LU.b, wide-metal spacing and NWell tie checks (`make rules`) and the sp rows on the extracted netlist with its route inductors (`make routed`) on every layout, then `signoff run signoff/ccc_lna.toml` on what was just built, then prints `signoff/pending` |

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

`designs/ccc_lna.json` is sized by the tool, which closes on the extracted layout (doc/sizing.rst). It passes drc and lvs in `signoff run`, and the sized design file is rebuilt in CI, starting from the parasitics it records, and compared with the committed one. The spec rows are judged on our own extracted netlist (doc/extraction.rst), which signoff's pex check accepts, at the seven corners of the limits file, which include three crossings (ss_hot_bcs: ss, 85 C, 1.08 V, best-case capacitors; ff_hot_wcs: ff, 85 C, 1.32 V, worst-case capacitors and resistors; ss_cold: ss, -40 C, 1.08 V, 9 uA). The extraction writes each input transistor as the schematic does, one device of 26 fingers, so with its wiring removed it reads the schematic's gain and peak (doc/extraction.rst, Device form). After extraction every spec row is met, the three gain rows included, which stood pending until issue 16; the LEF view, the Verilog-A view, the second block and the rows named in `signoff/pending` remain open. The five planted faults are all caught. The table gives the design now in `designs/ccc_lna.json` (commit 2ec4232) from the signoff run of `.ci/run` at 2ec4232 on the extracted netlist, and in parentheses the sizing's own runs of the schematic netlist as the design file records them. The sizing tuned the tank with the wiring in, so the schematic's gain peaks 145 to 267 MHz above the centre of the band. IIP3 is the least of the three centres, and P1dB is a stretch row (doc/benches.rst).

| Corner | I_DD (mA) | S11 max (dB) | Gain min (dB) | NF max (dB) | S12 max (dB) | K min | IIP3 (dBm) | P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.964 (0.981) | -20.42 (-16.81) | 17.36 (16.26) | 2.90 (2.52) | -32.32 (-28.81) | 4.25 | 2.75 | -1.10 |
| ss_hot | 0.785 (0.797) | -17.18 (-14.42) | 14.60 (14.62) | 3.97 (3.52) | -32.38 (-28.55) | 4.71 | 5.76 | 0.63 |
| ff_cold | 1.124 (1.145) | -23.23 (-19.46) | 19.32 (17.33) | 2.03 (1.75) | -32.30 (-29.10) | 3.83 | 7.35 | -2.19 |
| ff_hot | 1.209 (1.234) | -22.35 (-18.96) | 17.73 (16.25) | 3.19 (2.72) | -32.56 (-29.08) | 4.71 | 3.72 | -0.64 |
| ss_hot_bcs | 0.785 (0.797) | -15.70 (-13.81) | 14.74 (13.56) | 3.99 (3.54) | -32.24 (-28.52) | 4.64 | 5.15 | 0.56 |
| ff_hot_wcs | 1.178 (1.203) | -29.17 (-22.02) | 16.75 (16.72) | 3.44 (2.97) | -32.99 (-29.30) | 5.07 | 4.58 | 0.43 |
| ss_cold | 0.728 (0.738) | -18.35 (-14.51) | 16.68 (16.39) | 2.50 (2.22) | -32.09 (-28.52) | 3.81 | 7.89 | -1.52 |

Under 30 mismatch samples per corner the extracted netlist gives at most 1.380 mA at ff_hot (limit 1.5 mA, and 1.448 mA as mean plus three sigma), S11 of -13.51 dB at ss_hot_bcs and -12.68 dB there as mean plus three sigma (limit -10 dB), a least gain of 13.61 dB at ss_hot and 13.77 dB at ss_hot_bcs (limit 12 dB), whose mean less three sigma is 13.41 dB and 13.56 dB, NF of 4.27 dB at ss_hot_bcs (limit 5 dB), S12 of -31.96 dB at ss_cold, and a balance of 0.136 dB at tt and 1.65 degrees at ss_hot (limits 0.5 dB and 3 degrees), in the signoff run of `.ci/run` at 2ec4232. At the seven crossings of `make crossings` on the tree of 2ec4232 every binding row holds, nominally and under mismatch, with a least gain of 13.97 dB at tt, 85 C, 1.08 V and 9 uA (doc/benches.rst). The layout is 621,431 um2 in signoff, far over the 200,000 um2 stretch row, because the four inductor2 spirals are placed one diameter apart.

The reference is one 5 um finger drawn as the pair's, between the two halves of the pair with a dummy finger on each side. Its drain sits at V_GS while the pair's drains sit at vdd, so the pair carries 1.78 to 2.04 times the width ratio's current at tt over 1.08 to 1.32 V and 1.93 to 2.20 times at ff_hot (the design of ae2004c, doc/sizing.rst). The sizing predicts that current from the gm/ID tables 1.0% to 3.1% above .op at every corner (`predicted_pair_current_ua` against `pair_current_ua` in the design file).

The differential gain on the extracted netlist peaks at 2.435 GHz at tt, against 2.645 GHz on the schematic, in the sizing's runs recorded in the design file; the extracted netlist there has its route inductors shorted, as signoff judges it. The read-back of the committed layout puts 78.6 fF to ground and 14.2 fF to the source net on each drain net, with 2.06 ohm and 0.295 nH of route (doc/sizing.rst, Result).

Our spiral model has no field solver and no silicon measurement behind it. Its series L is the current-sheet expression with Rosa's corrections to separate tracks, the inner turn's opening for the leads, the leads' loop and four terms fitted to a Greenhouse sum of partial inductances over the drawn PCell (doc/inductor_model.rst). Against that reference it lies from -1.03% to +0.78% on a grid of 16 geometries that spans tracks of 2 to 20 um, 1 to 10 turns and outer diameters up to 300 um, and its DC resistance is within 1.3% (`python -m violet_match.spiral_reference --grid` at 3682b79). Before 3682b79 the model read 4.5% high for L_d and 24% high for the PCell's default. With the series inductance of L_s or L_d scaled by 0.9 and 1.1 at tt and ss_hot, the schematic misses no binding row (doc/spiral_sensitivity.rst, from `python -m violet_match.sensitivity ccc_lna` at 2ec4232, which `make figures` runs). The tightest point is L_d at 0.9, where the gain at ss_hot falls from 14.62 dB to 12.54 dB, because on the schematic the tank of this design already peaks above the band. That study runs on the schematic only; on the extracted netlist, whose tank sits in the band, the step was not run, so the design's sensitivity to the spiral model after extraction is not known.

Our own reading of LU.b, of the wide-metal spacing rules and of the NWell ties (doc/layout_checks.rst) gives these worst margins, from `make rules BLOCK=ccc_lna` on the build of 2ec4232. ccc_lna draws no NWell, so the tie check measures nothing on it. The kit's deck in signoff's drc passes the same layout. It also passes two wide lines, or a notch in a wide shape, closer than the wide-metal space, which our script fails, so that case stands in `signoff/pending` as a `tool:` row.

| Block | Rule | Shapes measured | Worst | Margin (um) |
|---|---|---|---|---|
| ccc_lna | LU.b (at most 20 um) | 5 N+ Activ shapes, 6 vss ties | 7.350 um from a tie | 12.650 |
| ccc_lna | M1.e (at least 0.22 um) | 64 Metal1 shapes | 1.000 um over a run of 6.44 um | 0.780 |
| ccc_lna | M2.e (at least 0.24 um) | 15 Metal2 shapes | 1.370 um over a run of 1.35 um | 1.130 |
| ccc_lna | M3.e and M4.e (at least 0.24 um) | 9 and 8 shapes | 1.810 um over a run of 2.50 um | 1.570 |
| ccc_lna | M5.e (at least 0.24 um) | 9 Metal5 shapes | 1.500 um over a run of 8.00 um | 1.260 |
| ccc_lna | M1.f, M2.f to M5.f, TM2.bR | 64, 15, 9, 8, 9 and 23 shapes | no judged pair within 5 um of the space | above 5 |
| ccc_lna | NWell ties | 0 NWell shapes | no well drawn | none |
