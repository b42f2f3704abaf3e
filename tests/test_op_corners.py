import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")


def idd(corner):
    """op.idd_ma of the built schematic at one corner, without mismatch."""
    if not (ROOT / "build" / "ccc_lna" / "ccc_lna.spice").is_file():
        raise FileNotFoundError("build/ccc_lna/ccc_lna.spice is missing: run `make ccc_lna` first")
    run = subprocess.run(["signoff", "sim", "signoff/ccc_lna.toml", "op", "--schematic", "--corner", corner, "--samples", "0"],
                         cwd=ROOT, capture_output=True, text=True, timeout=300, env=dict(os.environ, PDK="ihp-sg13g2"))
    found = re.search(rf"^op {corner}: idd_ma=([-+0-9.eE]+)$", run.stdout, re.M)
    assert found, f"no idd_ma at {corner}:\n{run.stdout}\n{run.stderr}"
    return float(found.group(1))


def test_supply_current_peaks_at_ff_hot():
    # The mirror's drain-voltage error grows with temperature and supply (review finding 1).
    figures = {corner: idd(corner) for corner in CORNERS}
    print(" ".join(f"{corner} {value:.4f} mA" for corner, value in figures.items()))
    assert max(figures, key=figures.get) == "ff_hot"
    assert min(figures, key=figures.get) == "ss_hot"
