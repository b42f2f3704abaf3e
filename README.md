# violet-match

violet-match sizes, draws and verifies 2.4 GHz low-power LNAs on IHP SG13G2 for radio chips that reuse them from one tape-out to the next. The first block, `ccc_lna`, is a differential common-gate LNA with capacitive cross-coupling: each input drives the source of its own input transistor and, through C_c, the gate of the other one, so the effective transconductance is (1 + A) g_m with A = C_c / (C_c + C_gs). The match to 50 ohm per side then needs about half the current of a plain common-gate stage. The block is built from sg13_lv_nmos, cap_cmim, rppd and the kit's inductor2 spirals at 1.2 V.

From a design file (`designs/ccc_lna.json`) the tool writes the xschem schematic and symbol, netlists them and the testbenches with xschem, and draws the layout with klayout.db. `signoff` then judges the block.

## Commands

| Command | Does |
|---|---|
| `make ccc_lna` | the main job: creates the virtual environment on first use and builds every view of the block into `build/ccc_lna/` (schematic, netlist, benches, layout) |
| `make test` | the tests: pytest, the guard-ring check on every layout, the schematic figures (`make figures`), then `signoff run signoff/ccc_lna.toml` on what was just built, then prints `signoff/pending` |

Both set `PDK=ihp-sg13g2` themselves and expect the kit under `$PDK_ROOT` (default `/opt/pdk`). `make views` copies the generated schematic and symbol into `xschem/` for committing.

## Tools

The project needs ngspice 45, xschem, KLayout with its Python module, Magic, Netgen, the IHP SG13G2 kit and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, with its reason.

## Layout of the repository

| Path | Holds |
|---|---|
| `designs/` | design files, one per block |
| `violet_match/` | the package: kit module, spiral model in Python, schematic writer, layout generators, bench post scripts |
| `models/inductor2.lib` | our lumped model of the kit's inductor2 spiral, which the kit does not model |
| `xschem/` | testbenches, the spiral symbol, and the generated schematic and symbol of each block |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the spiral model and the design review |
| `rules/` | our own layout checks beside the kit's deck (the input pair's guard ring) |
| `tests/` | pytest tests, with own inputs in `tests/cases/` and the planted faults in `tests/faults/` |

## Status

The first cut of `ccc_lna` is sized by hand. It passes drc, lvs and the rebuilt views in `signoff run`. The spec rows stay open because they are judged on the extracted netlist, and our own extraction is not written yet. Until then `make figures` prints the schematic figures. The table below comes from `make figures` (`signoff sim ... --schematic`, 30 mismatch samples) on `designs/ccc_lna.json` as last changed in commit 54db706.

| Corner | I_DD (mA) | S11 max (dB) | Gain min (dB) | S12 max (dB) | K min |
|---|---|---|---|---|---|
| tt | 0.985 | -15.24 | 15.78 | -29.91 | 1.656 |
| ss_hot | 0.809 | -13.67 | 14.02 | -29.88 | 1.676 |
| ff_cold | 1.133 | -16.79 | 16.56 | -30.05 | 1.658 |
| ff_hot | 1.221 | -17.00 | 15.42 | -30.01 | 1.692 |

Under mismatch the worst samples are 1.484 mA at ff_hot (limit 1.5 mA), S11 of -11.59 dB and a gain of 12.89 dB at ss_hot (limits -10 dB and 12 dB), and a balance of 0.118 dB and 1.23 degrees at tt, the balance rows' corner (the samples at ss_hot and ff_hot reach 0.150 dB and 1.66 degrees against limits of 0.5 dB and 3 degrees). These margins are thin, and the sizing tool will size the bias mirror for them. The layout is 817.0 um by 814.1 um (665,128 um2), far over the 200,000 um2 stretch row, because the four inductor2 spirals are placed one diameter apart.
