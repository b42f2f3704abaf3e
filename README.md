# violet-match

violet-match sizes, draws and verifies 2.4 GHz low-power LNAs on IHP SG13G2 for radio chips that reuse them from one tape-out to the next. The first block, `ccc_lna`, is a differential common-gate LNA with capacitive cross-coupling: each input drives the source of its own input transistor and, through C_c, the gate of the other one, so the effective transconductance is (1 + A) g_m with A = C_c / (C_c + C_gs). The match to 50 ohm per side then needs about half the current of a plain common-gate stage. The block is built from sg13_lv_nmos, cap_cmim, rppd and the kit's inductor2 spirals at 1.2 V.

From a design file (`designs/ccc_lna.json`) the tool writes the xschem schematic and symbol, netlists them and the testbenches with xschem, and draws the layout with klayout.db. `signoff` then judges the block.

## Commands

| Command | Does |
|---|---|
| `make ccc_lna` | the main job: creates the virtual environment on first use and builds every view of the block into `build/ccc_lna/` (schematic, netlist, benches, layout) |
| `make test` | the tests: pytest, then `signoff run signoff/ccc_lna.toml` on what was just built, then prints `signoff/pending` |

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
| `tests/` | pytest tests, with own inputs in `tests/cases/` |
