# violet-match

violet-match sizes, draws and verifies 2.4 GHz low-power LNAs on IHP SG13G2 for radio chips that reuse them from one tape-out to the next. The first block, `ccc_lna`, is a differential common-gate LNA with capacitive cross-coupling: each input drives the source of its own input transistor and, through C_c, the gate of the other one, so the effective transconductance is (1 + A) g_m with A = C_c / (C_c + C_gs). The match to 50 ohm per side then needs about half the current of a plain common-gate stage. The block is built from sg13_lv_nmos, cap_cmim, rppd and the kit's inductor2 spirals at 1.2 V.

The tool sizes the block from its spec file (`specs/ccc_lna.toml`): it builds gm/ID tables of sg13_lv_nmos from ngspice, solves the thesis equations for a first design, takes the bias from an .op of the whole block, and then simulates the design at every corner and corrects it until the simulated figures keep the spec file's margins (doc/sizing.rst). The result is the design file `designs/ccc_lna.json`, from which the tool writes the xschem schematic and symbol, netlists them and the testbenches with xschem, and draws the layout with klayout.db. `signoff` then judges the block.

## Commands

| Command | Does |
|---|---|
| `make size ccc_lna` | the main job: creates the virtual environment on first use, sizes every block from its spec file into `designs/`, and builds every view of the block into `build/ccc_lna/` (schematic, netlist, benches, layout, extracted netlist) |
| `make test` | the tests: builds every view of the block, sizes it again into `build/size/` for signoff's rebuilt check, runs pytest, the guard-ring check and our own LU.b and wide-metal spacing checks (`make rules`) on every layout, then `signoff run signoff/ccc_lna.toml` on what was just built, then prints `signoff/pending` |

`make ccc_lna` alone builds the views from the committed design file without sizing, which is how the planted faults are rebuilt. Both commands set `PDK=ihp-sg13g2` themselves and expect the kit under `$PDK_ROOT` (default `/opt/pdk`). `make views` copies the generated schematic and symbol into `xschem/` for committing, and `make figures` prints every bench's figures on the schematic and those of op, sp and noise on the extracted netlist for the datasheet, then writes the spiral sensitivity study `doc/spiral_sensitivity.rst` (CI does not run it, because signoff simulates every judged figure itself). The command `violet-match` (in the virtual environment) has the subcommands `size`, `tables`, `check-spec` and `extract`.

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

`designs/ccc_lna.json` is sized by the tool. It passes drc and lvs in `signoff run`, and the sized design file is rebuilt in CI and compared with the committed one. The spec rows are judged on our own extracted netlist (doc/extraction.rst), which signoff's pex check accepts. After extraction every row is met except gain and gain_mc at ss_hot, which stand in `signoff/pending` with their figures: the layout's wiring costs about 3 dB of gain, and the sizing does not see it yet. The five planted faults are all caught. The table gives the design from `make size` at commit 3682b79: `make figures` on the schematic, and `signoff run` on the extracted netlist in parentheses, both run at 3682b79. IIP3 is the least of the three centres, and P1dB is a stretch row (doc/benches.rst).

| Corner | I_DD (mA) | S11 max (dB) | Gain min (dB) | NF max (dB) | S12 max (dB) | K min | IIP3 (dBm) | P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.944 (0.926) | -15.51 (-18.90) | 16.55 (14.53) | 2.77 (3.15) | -30.13 (-30.09) | 1.59 (3.57) | 6.27 (7.25) | -0.56 (1.56) |
| ss_hot | 0.775 (0.761) | -14.05 (-16.66) | 14.40 (11.48) | 3.80 (4.25) | -30.01 (-30.02) | 1.62 (4.01) | 6.54 (8.35) | 0.65 (3.93) |
| ff_cold | 1.088 (1.067) | -16.76 (-18.21) | 17.77 (17.29) | 1.96 (2.25) | -30.34 (-30.15) | 1.59 (3.19) | 2.78 (6.43) | -0.38 (-0.46) |
| ff_hot | 1.174 (1.148) | -16.78 (-19.37) | 16.46 (15.83) | 2.97 (3.43) | -30.30 (-30.43) | 1.62 (3.79) | 6.32 (6.07) | 0.88 (0.90) |

Under 30 mismatch samples the extracted netlist gives at most 1.338 mA at ff_hot (1.427 mA on the schematic, limit 1.5 mA), S11 of -13.30 dB, gain of 10.00 dB and NF of 4.69 dB at ss_hot (limits -10 dB, 12 dB and 5 dB), and a balance of 0.070 dB and 0.97 degrees at tt (limits 0.5 dB and 3 degrees). The layout is 761.4 um by 762.0 um (580,137 um2 in signoff), far over the 200,000 um2 stretch row, because the four inductor2 spirals are placed one diameter apart.

The differential gain peaks at 2.498 GHz at tt on the schematic and at 2.314 GHz on the extracted netlist, where the output wiring loads the drain tank (`python -m violet_match.benches.gain_peak` on the sp run folders of the two runs above). At ss_hot the peaks are 2.438 GHz and 2.267 GHz. After extraction the band's upper edge therefore sets the gain row.

Our spiral model has no field solver and no silicon measurement behind it. Its series L is the current-sheet expression with Rosa's corrections to separate tracks, the inner turn's opening for the leads, the leads' loop and four terms fitted to a Greenhouse sum of partial inductances over the drawn PCell (doc/inductor_model.rst). Against that reference it lies from -1.03% to +0.78% on a grid of 16 geometries that spans tracks of 2 to 20 um, 1 to 10 turns and outer diameters up to 300 um, and its DC resistance is within 1.3% (`python -m violet_match.spiral_reference --grid` at 3682b79). Before 3682b79 the model read 4.5% high for L_d and 24% high for the PCell's default. Sized again with the corrected model, L_s and L_d have five turns of 8.5 um track (6.28 nH and 6.31 nH in series, against 6.30 nH and 6.33 nH in the reference). With the series inductance of L_s or L_d scaled by 0.9 and 1.1 at tt and ss_hot, the schematic misses no binding row (doc/spiral_sensitivity.rst, from `python -m violet_match.sensitivity ccc_lna` at 3682b79, which `make figures` runs). The tightest point is L_d at 0.9, where the gain at ss_hot falls from 14.40 dB to 12.95 dB. On the extracted netlist, which already misses the gain row at ss_hot, that step was not run.

Our own reading of LU.b and of the wide-metal spacing rules (doc/layout_checks.rst) gives these worst margins, from `make rules BLOCK=ccc_lna` at a5bbfdc and again at 3682b79, whose larger spirals leave every figure as it was. The kit's deck in signoff's drc passes the same layout. It also passes two wide lines, or a notch in a wide shape, closer than the wide-metal space, which our script fails, so that case stands in `signoff/pending` as a `tool:` row.

| Block | Rule | Shapes measured | Worst | Margin (um) |
|---|---|---|---|---|
| ccc_lna | LU.b (at most 20 um) | 3 N+ Activ shapes, 4 vss ties | 7.015 um from a tie | 12.985 |
| ccc_lna | M1.e (at least 0.22 um) | 53 Metal1 shapes | 1.890 um over a run of 10.54 um | 1.670 |
| ccc_lna | M2.e (at least 0.24 um) | 11 Metal2 shapes | 1.730 um over a run of 1.86 um | 1.490 |
| ccc_lna | M3.e and M4.e (at least 0.24 um) | 10 and 9 shapes | 1.810 um over a run of 2.50 um | 1.570 |
| ccc_lna | M5.e (at least 0.24 um) | 9 Metal5 shapes | 1.500 um over a run of 8.00 um | 1.260 |
| ccc_lna | M1.f, M2.f to M5.f, TM2.bR | 53, 11, 10, 9, 9 and 23 shapes | no judged pair within 5 um of the space | above 5 |
