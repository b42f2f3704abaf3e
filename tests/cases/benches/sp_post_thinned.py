"""Writes sp_post_thinned_PORT_wide.txt, the sp_b_PORT_wide.txt of a tb_sp run cut to their first and last rows.

The run is that of the sp_run fixture on series_r50.spice, whose folder is given as the argument (for example
/tmp/sp/series_r500 after `pytest tests/test_benches.py -k project_root --basetemp=/tmp/sp`).
"""

import sys
from pathlib import Path

run = Path(sys.argv[1])
for port in ("inp", "inn", "outp", "outn"):
    lines = (run / f"sp_b_{port}_wide.txt").read_text().splitlines()
    rows = [line for line in lines[1:] if line.strip()]
    target = Path(__file__).parent / f"sp_post_thinned_{port}_wide.txt"
    target.write_text("\n".join([lines[0], rows[0], rows[-1]]) + "\n")
