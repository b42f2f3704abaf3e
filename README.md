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

`designs/ccc_lna.json` is sized by the tool. It passes drc and lvs in `signoff run`, and the sized design file is rebuilt in CI and compared with the committed one. The spec rows are judged on our own extracted netlist (doc/extraction.rst), which signoff's pex check accepts. After extraction every row is met except gain and gain_mc at ss_hot, which stand in `signoff/pending` with their figures: the layout's wiring costs about 3 dB of gain, and the sizing does not see it yet. The five planted faults are all caught. The table gives the design from `make size` at commit 7630388, from `.ci/run` at commit e53e843: `make figures` on the schematic, and `signoff run` on the extracted netlist in parentheses. IIP3 is the least of the three centres, and P1dB is a stretch row (doc/benches.rst).

| Corner | I_DD (mA) | S11 max (dB) | Gain min (dB) | NF max (dB) | S12 max (dB) | K min | IIP3 (dBm) | P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.945 (0.927) | -15.68 (-18.80) | 16.59 (14.42) | 2.76 (3.14) | -30.12 (-30.08) | 1.58 (3.56) | 6.11 (7.28) | -0.66 (1.66) |
| ss_hot | 0.776 (0.762) | -14.26 (-16.64) | 14.25 (11.31) | 3.80 (4.24) | -30.01 (-30.01) | 1.60 (4.00) | 6.42 (8.32) | 0.70 (4.12) |
| ff_cold | 1.090 (1.068) | -16.85 (-17.96) | 17.86 (17.26) | 1.95 (2.24) | -30.33 (-30.13) | 1.57 (3.18) | 2.82 (6.40) | -0.54 (-0.45) |
| ff_hot | 1.175 (1.149) | -16.93 (-19.17) | 16.50 (15.78) | 2.96 (3.42) | -30.30 (-30.40) | 1.61 (3.77) | 6.16 (6.09) | 0.76 (0.94) |

Under 30 mismatch samples the extracted netlist gives at most 1.339 mA at ff_hot (1.427 mA on the schematic, limit 1.5 mA), S11 of -13.30 dB, gain of 9.82 dB and NF of 4.69 dB at ss_hot (limits -10 dB, 12 dB and 5 dB), and a balance of 0.074 dB and 0.92 degrees at tt (limits 0.5 dB and 3 degrees). The layout is 734.4 um by 733.4 um (538,642 um2 in signoff), far over the 200,000 um2 stretch row, because the four inductor2 spirals are placed one diameter apart.

Our spiral model has no field solver behind it. Against a Greenhouse sum of partial inductances over the drawn PCell (doc/inductor_model.rst, `python -m violet_match.spiral_reference` at 48ce670), it reads 4.3% high for a five-turn 9 um spiral and 6.7% high for a wide two-turn one, and its DC resistance is within 1.2%. With the series inductance of L_s or L_d scaled by 0.9 and 1.1 at tt and ss_hot, the schematic misses no binding row (doc/spiral_sensitivity.rst, from `python -m violet_match.sensitivity ccc_lna` at c12ed90, which `make figures` runs). The tightest point is L_d at 0.9, where the gain at ss_hot falls from 14.25 dB to 12.98 dB. On the extracted netlist, which already misses the gain row at ss_hot, that step was not run.

Our own reading of LU.b and of the wide-metal spacing rules (doc/layout_checks.rst) gives these worst margins, from `make rules BLOCK=ccc_lna` at a5bbfdc. The kit's deck in signoff's drc passes the same layout. It also passes two wide lines, or a notch in a wide shape, closer than the wide-metal space, which our script fails, so that case stands in `signoff/pending` as a `tool:` row.

| Block | Rule | Shapes measured | Worst | Margin (um) |
|---|---|---|---|---|
| ccc_lna | LU.b (at most 20 um) | 3 N+ Activ shapes, 4 vss ties | 7.015 um from a tie | 12.985 |
| ccc_lna | M1.e (at least 0.22 um) | 53 Metal1 shapes | 1.890 um over a run of 10.54 um | 1.670 |
| ccc_lna | M2.e (at least 0.24 um) | 11 Metal2 shapes | 1.730 um over a run of 1.86 um | 1.490 |
| ccc_lna | M3.e and M4.e (at least 0.24 um) | 10 and 9 shapes | 1.810 um over a run of 2.50 um | 1.570 |
| ccc_lna | M5.e (at least 0.24 um) | 9 Metal5 shapes | 1.500 um over a run of 8.00 um | 1.260 |
| ccc_lna | M1.f, M2.f to M5.f, TM2.bR | 53, 11, 10, 9, 9 and 23 shapes | no judged pair within 5 um of the space | above 5 |
